"""Comparator offset, decision time and VALID timing"""

import os
import sys
from pathlib import Path

import numpy as np

from meas import wrdata

# the bench's view of the modulator: three decisions in every sample
SAMPLE_PERIOD = 1562.5e-9
DECISIONS_PER_SAMPLE = 3

# inputs are read this long before the clock edge, decisions this long before precharge
GUARD = 0.5e-9

# steps of a sweep over which its decision may still change back
MAX_BOUNCE = 4


def crossings(time, wave, level, rising):
    """Interpolated times at which wave crosses level in one direction."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def load(path):
    """Read one comparator table into plain arrays."""
    table = wrdata.read(path)
    names = ["v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(valid)"]
    waves = {name: wrdata.column(table, name, path) for name in names}
    waves["time"] = table["time"]
    if "i(vdd)" in {key.lower() for key in table}:
        key = next(key for key in table if key.lower() == "i(vdd)")
        waves["idd"] = -table[key]
    return waves


def cycles(waves):
    """One record for each evaluation: its input, decision and edge times."""
    time = waves["time"]
    clock = waves["v(clk)"]
    high = clock.max()
    if high - clock.min() < 0.5:
        raise wrdata.BadTable("the clock does not toggle")
    half = high / 2
    rises = crossings(time, clock, half, True)
    falls = crossings(time, clock, half, False)
    difference = waves["v(inp)"] - waves["v(inn)"]

    records = []
    for index, rise in enumerate(rises):
        later = falls[falls > rise]
        if not len(later):
            break
        fall = later[0]
        after = rises[index + 1] if index + 1 < len(rises) else time[-1]
        window = (time > rise) & (time < fall)
        precharge = (time > fall) & (time < after)

        outp = np.interp(fall - GUARD, time, waves["v(outp)"])
        outn = np.interp(fall - GUARD, time, waves["v(outn)"])
        complete = abs(outp - outn) > 0.8 * high

        valid_rises = crossings(time[window], waves["v(valid)"][window], half, True)
        data_times = np.concatenate([
            crossings(time[window], waves["v(outp)"][window], half, rising)
            for rising in (True, False)
        ] + [
            crossings(time[window], waves["v(outn)"][window], half, rising)
            for rising in (True, False)
        ])
        records.append({
            "rise": rise,
            "fall": fall,
            "input": np.interp(rise - GUARD, time, difference),
            "decision": 1 if outp > outn else -1,
            "complete": complete,
            "valid": valid_rises,
            "data": data_times.max() if len(data_times) else None,
            "valid_low": bool(precharge.any() and waves["v(valid)"][precharge].min() < half),
        })
    if len(records) < 4:
        raise wrdata.BadTable("fewer than four clock cycles")
    return records


def threshold(records):
    """Input at which the decisions of a monotonic sweep change sign.

    Near the threshold a decision can follow its predecessor for a step or
    two, so the threshold is the middle of the span from the first change
    to the last one.
    """
    decisions = np.array([record["decision"] for record in records])
    inputs = np.array([record["input"] for record in records])
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    rising = inputs[-1] > inputs[0]
    if not len(changes):
        raise wrdata.BadTable("the sweep never changes decision")
    if changes[-1] - changes[0] > MAX_BOUNCE:
        raise wrdata.BadTable(f"the decision changes over {changes[-1] - changes[0]} steps")
    if decisions[0] != (-1 if rising else 1) or decisions[-1] != -decisions[0]:
        raise wrdata.BadTable("the decision moves against the input")
    return (inputs[changes[0]] + inputs[changes[-1] + 1]) / 2


def offset(records):
    """Offset and hysteresis from a ramp up followed by a ramp down."""
    inputs = np.array([record["input"] for record in records])
    turn = int(np.argmax(inputs))
    if turn < 2 or turn > len(records) - 3:
        raise wrdata.BadTable("the ramp does not rise and then fall")
    up = threshold(records[: turn + 1])
    down = threshold(records[turn:])
    return (up + down) / 2, up - down


def timing(records, offset_value):
    """Decision times and VALID checks over a table of alternating decisions."""
    decide, data, margin = [], [], []
    stuck = early = missing = wrong = 0
    previous = None
    for record in records:
        if not record["valid_low"]:
            stuck += 1
        if not record["complete"] or not len(record["valid"]):
            missing += 1
            previous = None
            continue
        expected = 1 if record["input"] > offset_value else -1
        if record["decision"] != expected:
            wrong += 1
        if len(record["valid"]) > 1:
            early += 1
        decide.append(record["valid"][0] - record["rise"])
        changed = previous is not None and record["decision"] != previous
        if changed:
            if record["data"] is None or record["valid"][0] < record["data"]:
                early += 1
            else:
                data.append(record["data"] - record["rise"])
                margin.append(record["valid"][0] - record["data"])
        previous = record["decision"]
    overdrive = min(abs(record["input"] - offset_value) for record in records)
    return {
        "decide": max(decide) if decide else float("nan"),
        "data": max(data) if data else float("nan"),
        "margin": min(margin) if margin else float("nan"),
        "stuck": stuck,
        "early": early,
        "missing": missing,
        "wrong": wrong,
        "overdrive": overdrive,
    }


def supply(waves, records):
    """Mean supply current over whole cycles, scaled to the modulator's rate."""
    if "idd" not in waves:
        raise wrdata.BadTable("no supply current in the table")
    time = waves["time"]
    start, stop = records[0]["rise"], records[-1]["rise"]
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(waves["idd"][inside], time[inside]) / (len(records) - 1)
    return charge, charge * DECISIONS_PER_SAMPLE / SAMPLE_PERIOD


def main(folder):
    folder = Path(folder)
    print(f"reading comparator tables in {folder}", flush=True)
    ramp = cycles(load(folder / "cmp_ramp.txt"))
    flip_waves = load(folder / "cmp_flip.txt")
    flip = cycles(flip_waves)

    value, hysteresis = offset(ramp)
    wrdata.figure("offset_mv", value * 1e3)
    wrdata.figure("hysteresis_mv", hysteresis * 1e3)

    ramp_checks = timing(ramp, value)
    checks = timing(flip, value)
    wrdata.figure("overdrive_mv", checks["overdrive"] * 1e3)

    # stop on a missing VALID, because the worst decision time is then unknown
    if checks["missing"]:
        for name in ("stuck", "early", "missing"):
            wrdata.figure(f"valid_{name}", checks[name] + ramp_checks[name])
        raise wrdata.BadTable(
            f"VALID did not rise within the clock-high window in {checks['missing']} of "
            f"{len(flip)} alternating decisions, so decide_ns can't be read")
    wrdata.figure("decide_ns", checks["decide"] * 1e9)
    wrdata.figure("data_ns", checks["data"] * 1e9)
    wrdata.figure("valid_margin_ns", checks["margin"] * 1e9)
    for name in ("stuck", "early", "missing"):
        wrdata.figure(f"valid_{name}", checks[name] + ramp_checks[name])
    wrdata.figure("wrong_decisions", checks["wrong"])

    charge, current = supply(flip_waves, flip)
    wrdata.figure("charge_fc", charge * 1e15)
    wrdata.figure("idd_ua", current * 1e6)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except wrdata.BadTable as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
