"""Settling error of integrator 1 at the end of each P4 window.

The bench writes settle_short.txt and settle_long.txt (time, v1, vcmout) and
settle_ends.txt (the end of each P4 window in each run) in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from meas import wrdata

# one ideal DAC step, Vr/7 with Vr = 1 V, differential
STEP_V = 1.0 / 7.0

# the bench's VCM, where the outputs' common mode belongs
VCM_V = 0.8


def sample(table, times, path, name="v1"):
    time = wrdata.column(table, "time", path)
    value = wrdata.column(table, name, path)
    times = np.asarray(times, dtype=float)
    if np.any(times < time[0]) or np.any(times > time[-1]):
        raise wrdata.BadTable(f"{path}: a window end lies outside the waveform")
    return np.interp(times, time, value)


def window_errors(short, long, short_ends, long_ends):
    """Error of V1 at each window end, short run against long run, in volts."""
    if len(short_ends) == 0 or len(short_ends) != len(long_ends):
        raise wrdata.BadTable("the two runs need the same, non-empty list of window ends")
    return sample(short, short_ends, "short run") - sample(long, long_ends, "long run")


def common_mode_errors(short, short_ends, vcm=VCM_V):
    """Output common mode less VCM at each window end of the short run, in volts."""
    if len(short_ends) == 0:
        raise wrdata.BadTable("no window ends")
    return sample(short, short_ends, "short run", "vcmout") - vcm


def error_pct(errors):
    """Largest error over the windows, in % of one DAC step."""
    return float(np.max(np.abs(errors))) / STEP_V * 100


def main(folder):
    folder = Path(folder)
    print(f"reading the runs in {folder}", flush=True)
    short = wrdata.read(folder / "settle_short.txt")
    long = wrdata.read(folder / "settle_long.txt")
    ends = wrdata.read(folder / "settle_ends.txt")
    short_ends = wrdata.column(ends, "short_end", "settle_ends.txt")
    long_ends = wrdata.column(ends, "long_end", "settle_ends.txt")
    errors = window_errors(short, long, short_ends, long_ends)
    for number, error in enumerate(errors, start=1):
        print(f"window {number}: {error * 1e3:+.3f} mV, {error / STEP_V * 100:+.3f} % of a step", flush=True)
    wrdata.figure("err_pct", error_pct(errors))

    common = common_mode_errors(short, short_ends)
    for number, error in enumerate(common, start=1):
        print(f"window {number}: output common mode {error * 1e3:+.3f} mV from VCM", flush=True)
    wrdata.figure("cm_err_mv", float(np.max(np.abs(common))) * 1e3)


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    main(folder)
