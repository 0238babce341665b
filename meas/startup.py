"""Bias start-up figures from the startup bench's table"""

import os
import sys
from pathlib import Path

import numpy as np

from meas import wrdata

BAND = 0.05


def settle(time, current, band=BAND):
    """Final current and the time after which it stays within band of it.

    The record must end settled: the current has to stay inside the band
    for at least the last quarter of it, or the final value proves nothing.
    """
    if len(time) < 8 or np.any(np.diff(time) <= 0):
        raise wrdata.BadTable("start-up record too short or not in time order")
    final = current[-1]
    if final <= 0:
        raise wrdata.BadTable(f"reference current at the end is {final:.3g} A: not started")
    outside = np.nonzero(np.abs(current - final) > band * final)[0]
    if len(outside) == 0:
        settled = time[0]
    else:
        last = outside[-1]
        if last + 1 >= len(time):
            raise wrdata.BadTable("current still moving at the end of the record")
        settled = time[last + 1]
    if settled - time[0] > 0.75 * (time[-1] - time[0]):
        raise wrdata.BadTable("record too short to show the current settled")
    return final, settled - time[0]


def measure(path):
    print(f"reading {path}", flush=True)
    table = wrdata.read(path)
    time = wrdata.column(table, "time", path)
    current = wrdata.column(table, "iref", path)
    final, settled = settle(time, current)
    wrdata.figure("iref_ua", final * 1e6)
    wrdata.figure("time_us", settled * 1e6)
    return final, settled


def main(folder):
    measure(Path(folder) / "startup.txt")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
