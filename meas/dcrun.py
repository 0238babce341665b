"""Mean output, headroom, supply current and logic timing of the DC run"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from meas import codes as codestream
from meas import wrdata

FULL_SCALE = 2.0
CYCLES = 64
TICK = 1 / 10.24e6
FIRST = 4

# Quantizer thresholds on S = U + 2 V1 + V2, in volts for Vr = 1 V
THRESHOLDS = np.array([-6, -4, -2, 0, 2, 4, 6]) / 7
STEP = 2 / 7

# d_cosim's report of a step that ngspice took back after the logic had run on
BEHIND = "XSPICE time is behind vtime:"
BEHIND_TIMES = re.compile(r"XSPICE time is behind vtime:[ \t]*\n\s*XSPICE[ \t]+(\S+)[ \t]*\n\s*Cosim[ \t]+(\S+)")

# d_cosim's report of an input that arrived at or before the logic's time,
# which the logic then never sees in its place
LATE = "simulated event is in the past"

# the logic's own progress line, which every run of 32 conversions or more prints
PROGRESS = re.compile(r"^progress: \d+ conversions", re.MULTILINE)


class BadLog(ValueError):
    """An ngspice log that is missing or can't be read."""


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


def quantize(total):
    """Code that the SAR owes a sampled sum S."""
    return np.searchsorted(THRESHOLDS, total, side="right")


def falling_edges(time, vector, level):
    """Times at which a vector falls through a level, interpolated."""
    above = vector > level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (vector[index] - level) / (vector[index] - vector[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampled_sums(table, path="table"):
    """Times and values of S = U + 2 V1 + V2 where the array samples it.

    The top plates open on the falling edge of P2E, which freezes their
    charge, so the bottom plates' voltages at that edge are the sample. V2
    sits on two unit plates and is averaged.
    """
    time = table[next(iter(table))]
    supply = wrdata.column(table, "vdd", path)
    edge = falling_edges(time, wrdata.column(table, "p2e", path), supply.max() / 2)
    if len(edge) == 0:
        raise wrdata.BadTable(f"{path}: P2E never falls")
    plate = {name: np.interp(edge, time, wrdata.column(table, name, path)) for name in ("u", "v1", "v2", "v2s")}
    return edge, plate["u"] + 2 * plate["v1"] + (plate["v2"] + plate["v2s"]) / 2


def first_code_errors(stream, edges, sample_times, sums, count=FIRST, margin=0.1 * STEP):
    """Conversions among the first count whose code disagrees with the sampled sum.

    The code read at P1 edge j + 1 is the decision of the conversion that
    starts at edge j, on the sum sampled by the P2E edge nearest edge j. A
    code one step off counts only where the sum lies farther than margin
    from the threshold between the two codes.
    """
    stream = np.asarray(stream)
    if len(stream) < count + 1:
        raise ValueError(f"{len(stream)} codes, {count + 1} needed")
    errors = []
    for j in range(count):
        nearest = np.argmin(np.abs(sample_times - edges[j]))
        if abs(sample_times[nearest] - edges[j]) > TICK:
            raise wrdata.BadTable(f"no sample of the array within a tick of P1 edge {j}")
        total = sums[nearest]
        owed = int(quantize(total))
        code = int(stream[j + 1])
        print(f"conversion {j + 1}: S = {total:+.4f} V, code {code}, owed {owed}", flush=True)
        if code == owed:
            continue
        threshold = THRESHOLDS[min(code, owed)]
        if abs(code - owed) == 1 and abs(total - threshold) <= margin:
            continue
        errors.append(j + 1)
    return errors


def require_progress(text, path="log"):
    """Fail on a log without the logic's progress lines: it is not the log of a run."""
    if not PROGRESS.search(text):
        raise BadLog(f"{path}: no progress line of the logic, so the run's messages can't be read")


def behind_vtime(text, path="log"):
    """Count of d_cosim's behind-vtime messages and the largest lead of the logic, in seconds.

    Each message gives ngspice's time and the logic's (vtime), which the
    logic reached before ngspice rejected its step. A log without the
    logic's progress lines is not the log of a run and fails.
    """
    require_progress(text, path)
    found = BEHIND_TIMES.findall(text)
    if len(found) != text.count(BEHIND):
        raise BadLog(f"{path}: {text.count(BEHIND) - len(found)} behind-vtime messages lack their two times")
    leads = []
    for xspice, cosim in found:
        try:
            leads.append(float(cosim) - float(xspice))
        except ValueError:
            raise BadLog(f"{path}: behind-vtime message with times {xspice} and {cosim}") from None
    return len(leads), max(leads, default=0.0)


def late_inputs(text, path="log"):
    """Count of inputs that d_cosim could not hand to the logic in time order."""
    require_progress(text, path)
    return text.count(LATE)


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise BadLog(f"{path}: no such log")
    return path.read_text(errors="replace")


def report(folder, input_volts, log_text, current_cycles=32):
    """Print the figures of a DC run folder and its log; return the code stream."""
    folder = Path(folder)
    print(f"reading codes from {folder / 'dc_logic.txt'}", flush=True)
    stream, edges = codestream.read(folder / "dc_logic.txt")
    if len(stream) < CYCLES + 2:
        raise wrdata.BadTable(f"{len(stream)} samples in the run, {CYCLES} conversions and two start-up samples needed")
    error = mean_error_pct(stream, input_volts)
    wrdata.figure("mean_code", float(np.mean(stream[-CYCLES:])))
    wrdata.figure("mean_err_pct", abs(error))

    print(f"reading waveforms from {folder / 'dc_wave.txt'}", flush=True)
    wave = wrdata.read(folder / "dc_wave.txt")
    wrdata.figure("o1_headroom_v", headroom(wave, ("o1p", "o1n"), 0.0, "dc_wave.txt"))
    wrdata.figure("o2_headroom_v", headroom(wave, ("o2p", "o2n"), 0.0, "dc_wave.txt"))
    sample_times, sums = sampled_sums(wave, "dc_wave.txt")
    wrdata.figure("first_code_errors", len(first_code_errors(stream, edges, sample_times, sums)))
    last = edges[-1 - current_cycles:]
    wrdata.figure("idd_ma", 1e3 * mean_current(wave, last[0], last[-1], "dc_wave.txt"))

    count, lead = behind_vtime(log_text)
    wrdata.figure("vtime_msgs", count)
    wrdata.figure("vtime_lead_ps", 1e12 * lead)
    wrdata.figure("late_inputs", late_inputs(log_text))
    return stream


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a DC run folder that model.dcbench left")
    parser.add_argument("--input", type=float, required=True, help="differential input in volts")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--log", help="ngspice log of the run (default: dc.log in the run folder)")
    parser.add_argument("--current-cycles", type=int, default=32, help="samples over which the current is averaged")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    report(folder, args.input, read_log(args.log or folder / "dc.log"), args.current_cycles)
    return 0


if __name__ == "__main__":
    sys.exit(main())
