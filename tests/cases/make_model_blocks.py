"""Block results for the model's tests"""

import json
from pathlib import Path

import numpy as np

# an OTA of gain 3000 at the centre that compresses towards +/-1.4 V
vout = np.linspace(-1.4, 1.4, 57)
vin = vout / 3000 + 0.03 * (vout / 1.4) ** 7

# 12 nV/rtHz white with a 20 kHz flicker corner, rolled off at 15 MHz
freq = np.geomspace(1, 1e9, 181)
density = (12e-9) ** 2 * (1 + 20e3 / freq) / (1 + (freq / 15e6) ** 2)

blocks = {
    "about": "made up for the tests by tests/cases/make_model_blocks.py, not a simulation",
    "corner": "typ", "temp_c": 27.0, "vdd": 1.8,
    "ota1_transfer": {"vout": vout.round(6).tolist(), "vin": vin.tolist()},
    "ota2_transfer": {"vout": vout.round(6).tolist(), "vin": (vout / 300).tolist()},
    "ota1_noise": {"freq": freq.tolist(), "density": density.tolist()},
    "ota2_noise": {"freq": freq.tolist(), "density": (4 * density).tolist()},
    "settle_residue": 0.0016, "cmp_offset_v": 0.002,
}
Path(__file__).with_name("model_blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")
