import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("clock", ROOT / "benches" / "cosim" / "clock.py")
clock = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(clock)


def parse(lines):
    return [(float(line.split()[0][:-1]), *line.split()[1:]) for line in lines]


def test_clock_edges_and_reset_release():
    rows = parse(clock.rows(21e6))
    assert rows[0] == (0.0, "0s", "0s")
    assert rows[1] == (600.0, "1s", "0s")
    assert rows[2] == (600.0 + 48828.125, "0s", "0s")
    rising = [time for (time, clk, _), (_, before, _) in zip(rows[1:], rows) if clk == "1s" and before == "0s"]
    assert rising[10] - rising[9] == pytest.approx(97656.25, abs=1e-6)
    release = [time for time, _, rst in rows if rst == "1s"][0]
    assert release == 20000600.0
    before = [row for row in rows if row[0] < release]
    assert all(rst == "0s" for _, _, rst in before)


def test_clock_times_rise_strictly():
    times = [row[0] for row in parse(clock.rows(25e6))]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_a_table_that_ends_before_the_release_is_refused():
    with pytest.raises(SystemExit):
        clock.main(["10"])
