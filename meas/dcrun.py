"""Mean output, headroom and supply current of the DC run"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from meas import codes as codestream
from meas import wrdata

FULL_SCALE = 2.0
CYCLES = 64


def mean_error_pct(stream, input_volts, cycles=CYCLES, reference=1.0):
    """Mean DAC level of the last cycles codes against the input, in % of full scale."""
    stream = np.asarray(stream)
    if len(stream) < cycles:
        raise ValueError(f"{len(stream)} codes, {cycles} needed")
    mean = codestream.level(stream[-cycles:]).mean() * reference
    return 100 * (mean - input_volts) / FULL_SCALE


def headroom(table, names, start=0.0, path="table"):
    """Least distance of any of the named vectors to either rail from start on."""
    time = table[next(iter(table))]
    keep = time >= start
    if not np.any(keep):
        raise wrdata.BadTable(f"{path}: nothing after {start:g} s")
    supply = wrdata.column(table, "vdd", path)[keep]
    least = np.inf
    for name in names:
        vector = wrdata.column(table, name, path)[keep]
        least = min(least, np.min(vector), np.min(supply - vector))
    return float(least)


def mean_current(table, start, stop, path="table"):
    """Supply current averaged from start to stop, which should be whole clock cycles apart."""
    time = table[next(iter(table))]
    current = wrdata.column(table, "idd", path)
    if not time[0] <= start < stop <= time[-1]:
        raise wrdata.BadTable(f"{path}: {start:g} to {stop:g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (stop - start))


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the DC run")
    parser.add_argument("--input", type=float, required=True, help="differential input in volts")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--current-cycles", type=int, default=32, help="samples over which the current is averaged")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(args.dir)

    print(f"reading codes from {folder / 'dc_logic.txt'}", flush=True)
    stream, edges = codestream.read(folder / "dc_logic.txt")
    if len(stream) < CYCLES + 2:
        raise wrdata.BadTable(f"{len(stream)} samples in the run, {CYCLES} conversions and two start-up samples needed")
    error = mean_error_pct(stream, args.input)
    wrdata.figure("mean_code", float(np.mean(stream[-CYCLES:])))
    wrdata.figure("mean_err_pct", abs(error))

    print(f"reading waveforms from {folder / 'dc_wave.txt'}", flush=True)
    wave = wrdata.read(folder / "dc_wave.txt")
    start = edges[0]
    wrdata.figure("o1_headroom_v", headroom(wave, ("o1p", "o1n"), start, "dc_wave.txt"))
    wrdata.figure("o2_headroom_v", headroom(wave, ("o2p", "o2n"), start, "dc_wave.txt"))
    last = edges[-1 - args.current_cycles:]
    wrdata.figure("idd_ma", 1e3 * mean_current(wave, last[0], last[-1], "dc_wave.txt"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
