import numpy as np
import pytest

from meas import turnoff, wrdata

STEP = 1e-11
SUPPLY = 1.6


def ramp(time, start, end, before, after):
    """A level that moves linearly from before to after between start and end."""
    return before + (after - before) * np.clip((time - start) / (end - start), 0, 1)


def record(gate_falls=None, thresholds=None):
    """Phases with a 4 ns gap after P1 and 3 ns after P2, and four switch gates.

    Each gate falls from 2 V at a rate of 2 V/ns from its start time (ns), to
    a lower channel end of 0.25 V; with a 0.75 V threshold it is off 0.5 ns
    after it starts to fall.
    """
    time = np.arange(0, 100e-9, STEP)
    ns = 1e-9
    vectors = {
        "time": time,
        "supply": np.full(len(time), SUPPLY),
        "phase1": ramp(time, 9.9 * ns, 10.1 * ns, 0, SUPPLY) - ramp(time, 39.9 * ns, 40.1 * ns, 0, SUPPLY),
        "phase2": SUPPLY - ramp(time, 6.9 * ns, 7.1 * ns, 0, SUPPLY) + ramp(time, 43.9 * ns, 44.1 * ns, 0, SUPPLY),
    }
    starts = {"boot_p1": 40.0, "boost_p1": 40.2, "boot_p2": 7.0, "boost_p2": 7.1}
    starts.update(gate_falls or {})
    for cell, start in starts.items():
        vectors[f"{cell}_gate"] = ramp(time, start * ns, (start + 1) * ns, 2.0, 0.0)
        vectors[f"{cell}_ends"] = np.full(len(time), 0.25)
        vectors[f"{cell}_vth"] = np.full(len(time), (thresholds or {}).get(cell, 0.75))
    return vectors


def write(tmp_path, vectors, drop=None):
    names = [name for name in vectors if name != drop]
    path = tmp_path / "turnoff.txt"
    lines = [" " + " ".join(names)]
    rows = zip(*(vectors[name] for name in names))
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_delays_and_gaps(tmp_path, capsys):
    figures = turnoff.measure(write(tmp_path, record()))
    assert figures["gap_p1p2_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["gap_p2p1_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["boot_p1_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["boost_p1_ns"] == pytest.approx(0.7, abs=0.01)
    assert figures["boot_p2_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["boost_p2_ns"] == pytest.approx(0.6, abs=0.01)
    assert figures["ratio"] == pytest.approx(0.6 / 3.0, abs=0.005)
    printed = capsys.readouterr().out
    assert "taken by boost_p2" in printed
    assert "ratio = 0.2" in printed


def test_worst_cell_in_either_order():
    for slow, quick in (("boot_p1", "boost_p2"), ("boost_p2", "boot_p1")):
        start = {"boot_p1": 40.0, "boost_p2": 7.0}
        vectors = record({slow: start[slow] + 1.0, quick: start[quick]})
        figures, cell = turnoff.judge(*unpack(vectors))
        assert cell == slow
        gap = 4.0 if slow == "boot_p1" else 3.0
        assert figures["ratio"] == pytest.approx(1.5 / gap, abs=0.005)


def test_higher_threshold_turns_off_sooner():
    figures, _ = turnoff.judge(*unpack(record(thresholds={"boot_p1": 1.25})))
    assert figures["boot_p1_ns"] == pytest.approx(0.25, abs=0.01)


def test_switch_off_before_its_clock_falls():
    with pytest.raises(wrdata.BadTable, match="already off"):
        turnoff.judge(*unpack(record({"boot_p2": 5.0})))


def test_switch_that_stays_on():
    with pytest.raises(wrdata.BadTable, match="stays on"):
        turnoff.judge(*unpack(record({"boost_p1": 99.5})))


def test_missing_vector(tmp_path):
    with pytest.raises(wrdata.BadTable, match="boost_p2_vth"):
        turnoff.measure(write(tmp_path, record(), drop="boost_p2_vth"))


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(wrdata.BadTable, match="no such table"):
        turnoff.measure(tmp_path / "turnoff.txt")
    path = write(tmp_path, record())
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(wrdata.BadTable):
        turnoff.measure(path)


def test_phase_that_never_falls(tmp_path):
    vectors = record()
    vectors["phase1"] = np.full(len(vectors["time"]), SUPPLY)
    with pytest.raises(wrdata.BadTable, match="never falls"):
        turnoff.measure(write(tmp_path, vectors))


def unpack(vectors):
    names = [name for name in vectors if name not in ("time", "supply")]
    return vectors["time"], vectors["supply"], {name: vectors[name] for name in names}
