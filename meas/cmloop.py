"""Common-mode loop margins"""

import os
import sys
from pathlib import Path

from meas import loopgain, wrdata

CONFIGURATIONS = ("p1", "p2")

# A switched-capacitor common-mode loop divides its sense signal by the
# control node's capacitance, so its gain at 1 kHz is only about 10.
LEAST_GAIN = 2


def main(folder):
    results = {}
    for configuration in CONFIGURATIONS:
        path = Path(folder) / f"loop_{configuration}.txt"
        print(f"reading {path}", flush=True)
        frequency, ratio = loopgain.read_loop(path)
        crossover, phase_margin = loopgain.margin(frequency, ratio, least=LEAST_GAIN)
        print(f"{configuration}: gain {abs(ratio[0]):.3g} at {frequency[0]:g} Hz, "
              f"crossover {crossover / 1e6:.3g} MHz, margin {phase_margin:.3g} deg", flush=True)
        results[configuration] = (abs(ratio[0]), crossover, phase_margin)
    for configuration, (gain, crossover, phase_margin) in results.items():
        wrdata.figure(f"gain_{configuration}", gain)
        wrdata.figure(f"ugf_{configuration}_mhz", crossover / 1e6)
        wrdata.figure(f"pm_{configuration}_deg", phase_margin)
    wrdata.figure("pm_deg", min(phase_margin for _, _, phase_margin in results.values()))


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        main(folder)
    except wrdata.BadTable as error:
        sys.exit(f"cmloop: {error}")
