"""Common-mode loop margins and the first stage's common-mode pole"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from meas import loopgain, wrdata

CONFIGURATIONS = ("p1", "p2")

# A switched-capacitor common-mode loop divides its sense signal by the
# control node's capacitance, so its gain at 1 kHz is only about 10.
LEAST_GAIN = 2

# The load gates must follow the injected current in phase at the lowest
# frequency, or the first stage's loop is not holding its common mode there.
LARGEST_START_PHASE = 10


def bandwidth(frequency, response):
    """Frequency (Hz) where a response first falls 3 dB below its value at
    the lowest frequency, which must be positive and nearly real."""
    frequency, response = loopgain.frequency_table(frequency, response, "response")
    start = response[0]
    if start.real <= 0 or abs(math.degrees(math.atan2(start.imag, start.real))) > LARGEST_START_PHASE:
        raise wrdata.BadTable(f"response at {frequency[0]:g} Hz is {start:.3g}, not positive and real")

    # find the first fall through 3 dB, interpolated on log scales
    magnitude = np.abs(response / start)
    edge = 1 / math.sqrt(2)
    below = np.nonzero(magnitude < edge)[0]
    if below.size == 0:
        raise wrdata.BadTable("response never falls 3 dB")
    upper = below[0]
    lower = upper - 1
    share = math.log(magnitude[lower] / edge) / math.log(magnitude[lower] / magnitude[upper])
    return math.exp(math.log(frequency[lower]) + share * math.log(frequency[upper] / frequency[lower]))


def main(folder):
    results, poles = {}, {}
    for configuration in CONFIGURATIONS:
        path = Path(folder) / f"loop_{configuration}.txt"
        print(f"reading {path}", flush=True)
        frequency, ratio = loopgain.read_loop(path)
        crossover, phase_margin = loopgain.margin(frequency, ratio, least=LEAST_GAIN)
        print(f"{configuration}: gain {abs(ratio[0]):.3g} at {frequency[0]:g} Hz, "
              f"crossover {crossover / 1e6:.3g} MHz, margin {phase_margin:.3g} deg", flush=True)
        results[configuration] = (abs(ratio[0]), crossover, phase_margin)

        # first stage's common-mode pole in the same configuration
        path = Path(folder) / f"pole_{configuration}.txt"
        print(f"reading {path}", flush=True)
        response = loopgain.read_loop(path)
        try:
            poles[configuration] = bandwidth(*response)
        except wrdata.BadTable as error:
            raise wrdata.BadTable(f"{path}: {error}") from None
        print(f"{configuration}: first-stage common-mode pole {poles[configuration] / 1e6:.3g} MHz", flush=True)

    for configuration, (gain, crossover, phase_margin) in results.items():
        wrdata.figure(f"gain_{configuration}", gain)
        wrdata.figure(f"ugf_{configuration}_mhz", crossover / 1e6)
        wrdata.figure(f"pm_{configuration}_deg", phase_margin)
    wrdata.figure("pm_deg", min(phase_margin for _, _, phase_margin in results.values()))

    # budget: the faster crossover against the slower pole
    pole = min(poles.values())
    wrdata.figure("cm_pole_mhz", pole / 1e6)
    wrdata.figure("pole_ratio", max(crossover for _, crossover, _ in results.values()) / pole)


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        main(folder)
    except wrdata.BadTable as error:
        sys.exit(f"cmloop: {error}")
