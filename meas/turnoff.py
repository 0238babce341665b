"""Switch turn-off delays against the non-overlap of the phases"""

import os
import sys
from pathlib import Path

import numpy as np

from meas import wrdata

# each cell's clock, and the phase that must not rise before the cell is off
CELLS = {
    "boot_p1": ("phase1", "phase2"),
    "boost_p1": ("phase1", "phase2"),
    "boot_p2": ("phase2", "phase1"),
    "boost_p2": ("phase2", "phase1"),
}
GAPS = {("phase1", "phase2"): "gap_p1p2_ns", ("phase2", "phase1"): "gap_p2p1_ns"}


def crossings(time, values, rising):
    """Times at which values cross zero in one direction, interpolated."""
    above = values > 0
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    step = values[index + 1] - values[index]
    return time[index] - values[index] * (time[index + 1] - time[index]) / step


def gap(time, supply, clock, other):
    """Last fall of a phase and the time from it to the next rise of the other.

    Both edges are taken where the phase crosses half the supply.
    """
    falls = crossings(time, clock - supply / 2, rising=False)
    if len(falls) == 0:
        raise wrdata.BadTable("a phase never falls in the record")
    fall = falls[-1]
    rises = crossings(time, other - supply / 2, rising=True)
    rises = rises[rises > fall]
    if len(rises) == 0:
        raise wrdata.BadTable(f"the other phase does not rise after the fall at {fall * 1e9:.3f} ns")
    return fall, rises[0] - fall


def turnoff(time, fall, gate, ends, threshold):
    """Time from a clock's fall until the switch is off.

    The switch counts as off once its gate falls below the lower of its two
    channel ends plus its threshold.
    """
    drive = gate - ends - threshold
    if np.interp(fall, time, drive) <= 0:
        raise wrdata.BadTable(f"the switch is already off at the clock's fall ({fall * 1e9:.3f} ns)")
    offs = crossings(time, drive, rising=False)
    offs = offs[offs > fall]
    if len(offs) == 0:
        raise wrdata.BadTable(f"the switch stays on after the clock's fall at {fall * 1e9:.3f} ns")
    return offs[0] - fall


def load(path):
    """Read the bench's table and check that it can be judged."""
    table = wrdata.read(path)
    time = wrdata.column(table, "time", path)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise wrdata.BadTable(f"{path}: time is not increasing")
    supply = wrdata.column(table, "supply", path)
    if np.any(supply <= 0):
        raise wrdata.BadTable(f"{path}: the supply is not positive")
    names = ["phase1", "phase2"]
    for cell in CELLS:
        names += [f"{cell}_gate", f"{cell}_ends", f"{cell}_vth"]
    return time, supply, {name: wrdata.column(table, name, path) for name in names}


def judge(time, supply, vectors):
    """Each cell's delay, the two gaps and the worst ratio of delay to gap."""
    figures, edges = {}, {}
    for (clock, other), name in GAPS.items():
        edges[clock], figures[name] = gap(time, supply, vectors[clock], vectors[other])
    worst, worst_cell = -np.inf, None
    for cell, (clock, other) in CELLS.items():
        delay = turnoff(time, edges[clock], vectors[f"{cell}_gate"], vectors[f"{cell}_ends"], vectors[f"{cell}_vth"])
        figures[f"{cell}_ns"] = delay
        ratio = delay / figures[GAPS[(clock, other)]]
        if ratio > worst:
            worst, worst_cell = ratio, cell
    figures["ratio"] = worst
    return {name: value * 1e9 if name.endswith("_ns") else value for name, value in figures.items()}, worst_cell


def measure(path):
    print(f"reading {path}", flush=True)
    figures, cell = judge(*load(path))
    print(f"largest share of its gap taken by {cell}", flush=True)
    for name, value in figures.items():
        wrdata.figure(name, value)
    return figures


def main(folder):
    measure(Path(folder) / "turnoff.txt")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
