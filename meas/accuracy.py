"""Error of V1's per-sample increment against a reference run"""

import argparse
import sys
from pathlib import Path

import numpy as np

from meas import codes as codestream
from meas import wrdata


def rising_edges(time, vector, level):
    """Times at which a vector rises through a level, interpolated."""
    below = vector < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - vector[index]) / (vector[index + 1] - vector[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def v1_at_samples(table, path="table"):
    """V1 at each rising edge of P1, where integrator 1 has ended its sample."""
    time = table[next(iter(table))]
    p1 = wrdata.column(table, "p1", path)
    v1 = wrdata.column(table, "v1", path)
    edges = rising_edges(time, p1, (p1.max() + p1.min()) / 2)
    if len(edges) < 3:
        raise wrdata.BadTable(f"{path}: fewer than three P1 edges")
    return np.interp(edges, time, v1)


def increment_error(v1, reference):
    """Error of V1's change from sample to sample, over the samples both runs hold."""
    count = min(len(v1), len(reference))
    if count < 3:
        raise ValueError("fewer than three samples in common")
    return np.diff(np.asarray(v1[:count])) - np.diff(np.asarray(reference[:count]))


def first_difference(stream, reference):
    """Index of the first code that differs, or the common length where none does."""
    count = min(len(stream), len(reference))
    differ = np.flatnonzero(np.asarray(stream[:count]) != np.asarray(reference[:count]))
    return int(differ[0]) if len(differ) else count


def main(argv=None):
    parser = argparse.ArgumentParser(description="V1 increment error of a run against a reference run")
    parser.add_argument("--deck", required=True, help="run folder of the decks' settings")
    parser.add_argument("--reference", required=True, help="run folder of the reference")
    args = parser.parse_args(argv)

    runs = {}
    for name, folder in (("deck", Path(args.deck)), ("reference", Path(args.reference))):
        print(f"reading {name} run from {folder}", flush=True)
        stream, _ = codestream.read(folder / "accuracy_logic.txt")
        table = wrdata.read(folder / "accuracy_wave.txt")
        runs[name] = (stream, v1_at_samples(table, str(folder / "accuracy_wave.txt")))

    # Compare only while both runs took the same codes
    same = first_difference(runs["deck"][0], runs["reference"][0])
    print(f"codes agree over the first {same} samples", flush=True)
    error = increment_error(runs["deck"][1][:same], runs["reference"][1][:same])
    wrdata.figure("samples", len(error))
    wrdata.figure("increment_rms_uv", 1e6 * float(np.sqrt(np.mean(error ** 2))))
    wrdata.figure("increment_max_uv", 1e6 * float(np.max(np.abs(error))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
