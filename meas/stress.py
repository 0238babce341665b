"""Device stress figures from the stress bench's envelopes"""

import os
import sys
from pathlib import Path

import numpy as np

from meas import wrdata

# the bench's envelopes: the largest magnitude over all devices at each time point
TERMINAL_PAIRS = {"vgs_env": "vgs", "vgd_env": "vgd", "vds_env": "vds"}
BULK = "vbs_env"


def load(path):
    """Read the envelope table and check that it can be judged."""
    table = wrdata.read(path)
    time = wrdata.column(table, "time", path)
    supply = wrdata.column(table, "supply", path)
    envelopes = {name: wrdata.column(table, name, path) for name in [*TERMINAL_PAIRS, BULK]}
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise wrdata.BadTable(f"{path}: time is not increasing")
    if np.any(supply <= 0):
        raise wrdata.BadTable(f"{path}: the supply is not positive")
    for name, envelope in envelopes.items():
        if np.any(envelope < 0):
            raise wrdata.BadTable(f"{path}: {name} holds a negative magnitude")
    return time, supply, envelopes


def judge(time, supply, envelopes):
    """Largest voltage of each pair and the worst excess over the supply.

    Every time point counts, with no allowance for short spikes. The excess is
    taken against the supply at the same time point.
    """
    figures = {}
    worst_excess, worst_pair, worst_time = -np.inf, None, None
    for name, pair in TERMINAL_PAIRS.items():
        envelope = envelopes[name]
        figures[f"{pair}_max_v"] = float(envelope.max())
        excess = envelope - supply
        index = int(excess.argmax())
        if excess[index] > worst_excess:
            worst_excess, worst_pair, worst_time = float(excess[index]), pair, float(time[index])
    figures["over_supply_mv"] = worst_excess * 1e3
    figures["vbs_max_v"] = float(envelopes[BULK].max())
    return figures, worst_pair, worst_time


def measure(path):
    print(f"reading {path}", flush=True)
    time, supply, envelopes = load(path)
    figures, pair, when = judge(time, supply, envelopes)
    print(f"worst excess over the supply in {pair} at {when * 1e9:.3f} ns", flush=True)
    for name, value in figures.items():
        wrdata.figure(name, value)
    return figures


def main(folder):
    measure(Path(folder) / "stress.txt")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
