import numpy as np
import pytest

from meas import offset, wrdata

PERIOD = 64e-9
VDD = 1.8
STEP = 0.05e-9
EDGE = 0.2e-9


def ramp_inputs(count, span, centre=0.0):
    """Edge inputs of a ramp up and then down, each over count cycles."""
    up = np.linspace(-span / 2, span / 2, count)
    return centre + np.concatenate([up, up[::-1]])


def level(time, edges, start):
    """A logic wave that takes each (time, value) edge with a short ramp."""
    wave = np.full_like(time, start)
    for moment, value in edges:
        ramp = np.clip((time - moment) / EDGE, 0, 1)
        after = time >= moment
        wave[after] = (wave[after] * (1 - ramp[after]) + value * ramp[after])
    return wave


def write_table(path, inputs, threshold, data_delay=2e-9, valid_delay=3e-9,
                valid_falls=None, current=10e-6):
    """An ideal comparator of known threshold in the bench's table form."""
    count = len(inputs)
    rises = 100e-9 + PERIOD * np.arange(count)
    falls = rises + PERIOD / 2
    time = np.arange(0, rises[-1] + PERIOD, STEP)
    if np.ndim(valid_delay) == 0:
        valid_delay = np.full(count, valid_delay)
    if valid_falls is None:
        valid_falls = np.ones(count, bool)

    clock_edges, outp_edges, valid_edges = [], [], []
    for index in range(count):
        clock_edges += [(rises[index] - EDGE / 2, VDD), (falls[index] - EDGE / 2, 0.0)]
        decision = VDD if inputs[index] > threshold else 0.0
        outp_edges.append((rises[index] + data_delay - EDGE / 2, decision))
        valid_edges.append((rises[index] + valid_delay[index] - EDGE / 2, VDD))
        if valid_falls[index]:
            valid_edges.append((falls[index] + 1e-9, 0.0))

    # hold each input from the middle of the precharge before its edge
    changes = rises - PERIOD / 4
    difference = inputs[np.clip(np.searchsorted(changes, time, side="right") - 1, 0, None)]
    outp = level(time, outp_edges, 0.0)
    columns = {
        "time": time,
        "v(clk)": level(time, clock_edges, 0.0),
        "v(inp)": 0.8 + difference / 2,
        "v(inn)": 0.8 - difference / 2,
        "v(outp)": outp,
        "v(outn)": VDD - outp,
        "v(valid)": level(time, valid_edges, 0.0),
        "v(vd)": difference,
        "i(VDD)": np.full_like(time, -current),
    }
    names = list(columns)
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            file.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def alternating(count, centre, overdrive):
    return centre + overdrive * np.where(np.arange(count) % 2, 1.0, -1.0)


@pytest.mark.parametrize("threshold", [2.6e-3, -2.6e-3])
def test_offset_of_known_threshold(tmp_path, threshold):
    print(f"ramp about a threshold of {threshold * 1e3} mV")
    path = write_table(tmp_path / "ramp.txt", ramp_inputs(81, 20e-3), threshold)
    value, hysteresis = offset.offset(offset.cycles(offset.load(path)))
    assert value == pytest.approx(threshold, abs=0.15e-3)
    assert abs(hysteresis) < 0.6e-3


def test_decision_time_and_margin(tmp_path):
    print("alternating decisions with VALID one nanosecond after the data")
    path = write_table(tmp_path / "flip.txt", alternating(12, 0.0, 1e-3), 0.0)
    checks = offset.timing(offset.cycles(offset.load(path)), 0.0)
    assert checks["decide"] == pytest.approx(3e-9, abs=0.1e-9)
    assert checks["data"] == pytest.approx(2e-9, abs=0.1e-9)
    assert checks["margin"] == pytest.approx(1e-9, abs=0.1e-9)
    assert checks["overdrive"] == pytest.approx(1e-3, rel=0.01)
    assert (checks["stuck"], checks["early"], checks["missing"], checks["wrong"]) == (0, 0, 0, 0)


@pytest.mark.parametrize("order", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_slowest_decision_wins_in_either_order(tmp_path, order):
    print(f"decision times {order} in turn")
    delays = np.resize(np.array(order), 12)
    path = write_table(tmp_path / "flip.txt", alternating(12, 0.0, 1e-3), 0.0, valid_delay=delays)
    checks = offset.timing(offset.cycles(offset.load(path)), 0.0)
    assert checks["decide"] == pytest.approx(5e-9, abs=0.1e-9)
    assert checks["margin"] == pytest.approx(1e-9, abs=0.1e-9)


def test_valid_before_data_is_early(tmp_path):
    print("VALID leads the data")
    path = write_table(tmp_path / "flip.txt", alternating(12, 0.0, 1e-3), 0.0,
                       data_delay=3e-9, valid_delay=2e-9)
    checks = offset.timing(offset.cycles(offset.load(path)), 0.0)
    assert checks["early"] == 11


def test_valid_held_through_precharge_is_stuck(tmp_path):
    print("VALID stays high through one precharge")
    falls = np.ones(12, bool)
    falls[5] = False
    path = write_table(tmp_path / "flip.txt", alternating(12, 0.0, 1e-3), 0.0, valid_falls=falls)
    checks = offset.timing(offset.cycles(offset.load(path)), 0.0)
    assert checks["stuck"] == 1


def test_decision_against_offset_is_wrong(tmp_path):
    print("a comparator whose threshold is not the measured offset")
    path = write_table(tmp_path / "flip.txt", alternating(12, 0.0, 1e-3), 2e-3)
    checks = offset.timing(offset.cycles(offset.load(path)), 0.0)
    assert checks["wrong"] == 6


def test_supply_charge(tmp_path):
    print("constant 10 uA supply current")
    path = write_table(tmp_path / "flip.txt", alternating(12, 0.0, 1e-3), 0.0)
    waves = offset.load(path)
    charge, current = offset.supply(waves, offset.cycles(waves))
    assert charge == pytest.approx(10e-6 * PERIOD, rel=0.01)
    assert current == pytest.approx(3 * 10e-6 * PERIOD / 1562.5e-9, rel=0.01)


def test_sweep_without_flip_fails(tmp_path):
    print("a ramp that never crosses the threshold")
    path = write_table(tmp_path / "ramp.txt", ramp_inputs(21, 4e-3), 10e-3)
    with pytest.raises(wrdata.BadTable):
        offset.offset(offset.cycles(offset.load(path)))


def test_missing_table_fails(tmp_path):
    print("no table")
    with pytest.raises(wrdata.BadTable):
        offset.load(tmp_path / "none.txt")


def test_table_without_valid_fails(tmp_path):
    print("a table with no VALID column")
    path = tmp_path / "ramp.txt"
    path.write_text(" time v(clk) v(inp) v(inn) v(outp) v(outn)\n 0 0 0.8 0.8 0 1.8\n 1e-9 1.8 0.8 0.8 0 1.8\n")
    with pytest.raises(wrdata.BadTable):
        offset.load(path)


def test_threshold_far_from_zero_reads(tmp_path):
    print("a ramp centred on a threshold of 41 mV")
    path = write_table(tmp_path / "ramp.txt", ramp_inputs(81, 20e-3, centre=40e-3), 41e-3)
    value, hysteresis = offset.offset(offset.cycles(offset.load(path)))
    assert value == pytest.approx(41e-3, abs=0.15e-3)


def test_missing_valid_fails_with_its_count(tmp_path, capsys):
    print("VALID never rises in the clock-high window of three alternating decisions")
    write_table(tmp_path / "cmp_ramp.txt", ramp_inputs(81, 20e-3), 0.5e-3)
    delays = np.full(12, 3e-9)
    delays[[4, 7, 9]] = 40e-9
    write_table(tmp_path / "cmp_flip.txt", alternating(12, 0.5e-3, 1e-3), 0.5e-3,
                valid_delay=delays)
    with pytest.raises(wrdata.BadTable, match="VALID did not rise .* in 3 of"):
        offset.main(tmp_path)
    printed = capsys.readouterr().out
    assert "offset_mv = " in printed and "valid_missing = " in printed


def test_whole_reading_of_good_tables(tmp_path, capsys):
    print("both tables of an ideal comparator with a 0.5 mV threshold")
    write_table(tmp_path / "cmp_ramp.txt", ramp_inputs(81, 20e-3), 0.5e-3)
    write_table(tmp_path / "cmp_flip.txt", alternating(12, 0.5e-3, 1e-3), 0.5e-3)
    offset.main(tmp_path)
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["offset_mv"]) == pytest.approx(0.5, abs=0.15)
    assert float(figures["decide_ns"]) == pytest.approx(3.0, abs=0.1)
    assert float(figures["valid_missing"]) == 0
