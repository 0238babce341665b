"""SAR array thresholds, gain and settling"""

import os
import sys
from pathlib import Path

import numpy as np

from meas import wrdata
from meas.offset import crossings

# The threshold of trial code B lies at S = (B - 4) Vq, with Vq = VQP - VQN
# nominally 2 Vr / 7. Thresholds are judged against the references as read.
VR = 1.0
STEP = 2 * VR / 7

# the top plates are read this long before the comparator clock
GUARD = 2e-9

BIT_LINES = ["v(qp2)", "v(qp1)", "v(qp0)", "v(qn2)", "v(qn1)", "v(qn0)"]
PORTS = ["v(up)", "v(un)", "v(v1p)", "v(v1n)", "v(v2p)", "v(v2n)", "v(vqp)", "v(vqn)"]


def conversion(path):
    """Input sum, trial code, top-plate voltage and decision of one run."""
    table = wrdata.read(path)
    for name in ["v(topp)", "v(topn)", "v(cv)", "v(clk)", "v(outp)", "v(outn)"] + BIT_LINES + PORTS:
        wrdata.column(table, name, path)
    time = table["time"]
    high = table["v(cv)"].max()
    if high < 0.5:
        raise wrdata.BadTable(f"{path}: CV never rises")
    half = high / 2

    starts = crossings(time, table["v(cv)"], half, True)
    clocks = crossings(time, table["v(clk)"], half, True)
    ends = crossings(time, table["v(clk)"], half, False)
    if not len(starts) or not len(clocks) or not len(ends):
        raise wrdata.BadTable(f"{path}: no conversion with a comparator clock")
    start, clock = starts[-1], clocks[-1]
    if not start < clock < ends[-1]:
        raise wrdata.BadTable(f"{path}: the comparator clock is not inside the conversion")

    def at(name, moment):
        return float(np.interp(moment, time, table[name]))

    def pair(positive, negative, moment):
        return at(positive, moment) - at(negative, moment)

    sampled = start - 5e-9
    total = (pair("v(up)", "v(un)", sampled) + 2 * pair("v(v1p)", "v(v1n)", sampled)
             + pair("v(v2p)", "v(v2n)", sampled))
    read = clock - GUARD
    code = sum(int(at(f"v(qp{bit})", read) > half) << bit for bit in range(3))
    complement = sum(int(at(f"v(qn{bit})", read) > half) << bit for bit in range(3))
    if code + complement != 7:
        raise wrdata.BadTable(f"{path}: QP and QN lines are not complementary")

    # find a code change inside the conversion, for the settling time
    inside = (time > start + 5e-9) & (time < read)
    changes = np.concatenate([
        crossings(time[inside], table[name][inside], half, rising)
        for name in BIT_LINES for rising in (True, False)
    ])
    top = table["v(topp)"] - table["v(topn)"]
    return {
        "sum": total,
        "code": code,
        "step": pair("v(vqp)", "v(vqn)", read),
        "top": at("v(topp)", read) - at("v(topn)", read),
        "decision": 1 if pair("v(outp)", "v(outn)", ends[-1] - 1e-9) > 0 else -1,
        "change": changes.min() if len(changes) else None,
        "time": time,
        "wave": top,
        "read": read,
    }


def thresholds(runs):
    """Threshold and gain for each code from two runs either side of it."""
    by_code = {}
    for run in runs:
        if run["change"] is None:
            by_code.setdefault(run["code"], []).append(run)
    results = {}
    for code, pair in sorted(by_code.items()):
        if len(pair) != 2:
            raise wrdata.BadTable(f"code {code} has {len(pair)} runs, not two")
        low, high = sorted(pair, key=lambda run: run["sum"])
        slope = (high["top"] - low["top"]) / (high["sum"] - low["sum"])
        if slope >= 0:
            raise wrdata.BadTable(f"code {code}: the top voltage rises with S")
        crossing = low["sum"] - low["top"] / slope
        ideal = (code - 4) * (low["step"] + high["step"]) / 2
        results[code] = {"threshold": crossing, "ideal": ideal, "gain": -4 * slope}
    return results


def signs(runs):
    """Runs whose top-plate sign, or decision, disagrees with S against its threshold."""
    wrong = disagree = 0
    for run in runs:
        if run["change"] is not None:
            continue
        expected = 1 if run["sum"] < (run["code"] - 4) * run["step"] else -1
        wrong += int(np.sign(run["top"]) != expected)
        disagree += int(run["decision"] != np.sign(run["top"]))
    return wrong, disagree


def reach(times, moved, level):
    """First time, interpolated, at which a normalised step reaches level."""
    index = int(np.argmax(moved >= level))
    if index == 0:
        return times[0]
    fraction = (level - moved[index - 1]) / (moved[index] - moved[index - 1])
    return times[index - 1] + fraction * (times[index] - times[index - 1])


def settling(run, share=0.05):
    """Time constant and time to settle within share, after a code change."""
    time, wave, edge = run["time"], run["wave"], run["change"]
    start = float(np.interp(edge, time, wave))
    final = float(np.interp(run["read"], time, wave))
    step = final - start
    if abs(step) < 1e-3:
        raise wrdata.BadTable("the code change does not move the top plates")
    after = (time >= edge) & (time <= run["read"])
    moved = (wave[after] - start) / step
    times = time[after]
    t10 = reach(times, moved, 0.1)
    t63 = reach(times, moved, 1 - np.exp(-1))
    outside = np.nonzero(np.abs(1 - moved) > share)[0]
    settled = times[outside[-1] + 1] if len(outside) else times[0]
    return (t63 - t10) / 0.895, settled - edge


def main(folder):
    folder = Path(folder)
    paths = sorted(folder.glob("sar_*.txt"))
    print(f"reading {len(paths)} SAR runs in {folder}", flush=True)
    if not paths:
        raise wrdata.BadTable(f"{folder}: no SAR tables")
    runs = [conversion(path) for path in paths]

    results = thresholds(runs)
    if len(results) != 7:
        raise wrdata.BadTable(f"thresholds of {len(results)} codes, not seven")
    for code, result in results.items():
        print(f"code {code}: threshold {result['threshold'] * 1e3:.2f} mV, "
              f"ideal {result['ideal'] * 1e3:.2f} mV, gain {result['gain']:.4f}", flush=True)
    error = max(abs(result["threshold"] - result["ideal"]) for result in results.values())
    wrdata.figure("threshold_err_mv", error * 1e3)
    wrdata.figure("top_gain", float(np.mean([result["gain"] for result in results.values()])))

    wrong, disagree = signs(runs)
    wrdata.figure("wrong_sign", wrong)
    wrdata.figure("cmp_disagree", disagree)

    moving = [run for run in runs if run["change"] is not None]
    if len(moving) != 1:
        raise wrdata.BadTable(f"{len(moving)} runs change code, not one")
    tau, settle = settling(moving[0])
    wrdata.figure("tau_ns", tau * 1e9)
    wrdata.figure("settle_ns", settle * 1e9)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except wrdata.BadTable as error:
        print(f"sar: {error}", file=sys.stderr)
        sys.exit(1)
