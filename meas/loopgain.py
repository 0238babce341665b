"""Crossover and phase margin of a loop from its return ratio.

The bench writes loop_p1.txt and loop_p2.txt in $SIGNOFF_DIR: frequency and
the complex return ratio T, large and positive at low frequency.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from meas import wrdata

CONFIGURATIONS = ("p1", "p2")


def margin(frequency, ratio):
    """Crossover frequency (Hz) and phase margin (deg) of a return ratio T."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.size < 3 or frequency.size != ratio.size:
        raise wrdata.BadTable("a loop table needs three or more points")
    if np.any(np.diff(frequency) <= 0):
        raise wrdata.BadTable("frequencies must rise")

    # check the loop is negative feedback with gain to spare
    magnitude = np.abs(ratio)
    if magnitude[0] <= 10 or ratio[0].real <= 0 or abs(ratio[0].imag) > ratio[0].real:
        raise wrdata.BadTable(f"T at {frequency[0]:g} Hz is {ratio[0]:.3g}, not large and positive")

    # find the first fall through unity
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise wrdata.BadTable("T never falls below unity")
    upper = below[0]
    lower = upper - 1
    share = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    log_crossover = math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower]))

    # unwrap the phase from low frequency and read it at the crossover
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase_crossover = phase[lower] + share * (phase[upper] - phase[lower])
    return math.exp(log_crossover), 180.0 + phase_crossover


def read_loop(path):
    table = wrdata.read(path)
    names = list(table)
    if len(names) != 2 or not np.iscomplexobj(table[names[1]]):
        raise wrdata.BadTable(f"{path}: expected frequency and one complex vector, got {', '.join(names)}")
    return table[names[0]], table[names[1]]


def main(folder):
    results = {}
    for configuration in CONFIGURATIONS:
        path = Path(folder) / f"loop_{configuration}.txt"
        print(f"reading {path}", flush=True)
        results[configuration] = margin(*read_loop(path))
    for configuration, (crossover, phase_margin) in results.items():
        wrdata.figure(f"ugf_{configuration}_mhz", crossover / 1e6)
        wrdata.figure(f"pm_{configuration}_deg", phase_margin)
    wrdata.figure("pm_deg", min(phase_margin for _, phase_margin in results.values()))


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    main(folder)
