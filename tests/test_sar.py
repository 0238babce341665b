import numpy as np
import pytest

from meas import sar, wrdata

VDD = 1.8
STEP = 0.02e-9
START = 100e-9
CLOCK = 250e-9
CHANGE = 160e-9


def write_run(path, total, code, later=None, gain=0.9, shift=0.0, tau=0.1e-9, dead=0.3e-9,
              swap=False):
    """One conversion of an ideal array: top = gain ((B - 4) Vq + shift - S) / 4."""
    time = np.arange(0, 300e-9, STEP)
    later = code if later is None else later

    def top_for(trial):
        return gain * ((trial - 4) * sar.STEP + shift - total) / 4

    top = np.full_like(time, top_for(code))
    if later != code:
        moving = time > CHANGE + dead
        top[moving] += (top_for(later) - top_for(code)) * (1 - np.exp(-(time[moving] - CHANGE - dead) / tau))
    top = np.where(time < START, 0.0, top)
    if swap:
        top = -top

    def logic(edges):
        wave = np.zeros_like(time)
        for begin, end in edges:
            wave[(time >= begin) & (time < end)] = VDD
        return wave

    columns = {"time": time, "v(topp)": 0.8 + top / 2, "v(topn)": 0.8 - top / 2,
               "v(cv)": logic([(START, 290e-9)]), "v(clk)": logic([(CLOCK, 285e-9)])}
    for bit in range(3):
        first, second = (code >> bit) & 1, (later >> bit) & 1
        columns[f"v(qp{bit})"] = logic([(START, CHANGE)] * first + [(CHANGE, 290e-9)] * second)
        columns[f"v(qn{bit})"] = logic([(START, CHANGE)] * (1 - first) + [(CHANGE, 290e-9)] * (1 - second))
    columns = {name: columns[name] for name in ["time", "v(topp)", "v(topn)", "v(cv)", "v(clk)"]
               + sar.BIT_LINES}
    columns.update({"v(up)": 0.8 + total / 2 + 0 * time, "v(un)": 0.8 - total / 2 + 0 * time})
    for name in ["v(v1p)", "v(v1n)", "v(v2p)", "v(v2n)"]:
        columns[name] = 0.8 + 0 * time
    columns["v(vqp)"] = 0.8 + sar.STEP / 2 + 0 * time
    columns["v(vqn)"] = 0.8 - sar.STEP / 2 + 0 * time
    decision = np.where(top > 0, VDD, 0.0)
    columns["v(outp)"] = decision
    columns["v(outn)"] = VDD - decision
    with open(path, "w") as file:
        file.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            file.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def write_set(folder, shift=0.0, gain=0.9, skip=None):
    index = 0
    for code in range(1, 8):
        if code == skip:
            continue
        for side in (-1, 1):
            index += 1
            write_run(folder / f"sar_{index}.txt", (code - 4) * sar.STEP + 0.03 * side, code,
                      gain=gain, shift=shift if code == 7 else 0.0)
    write_run(folder / f"sar_{index + 1}.txt", 0.1, 4, later=2, gain=gain)


def test_thresholds_and_gain(tmp_path):
    print("ideal array, code 7 threshold moved by 5 mV, gain 0.9")
    write_set(tmp_path, shift=5e-3)
    runs = [sar.conversion(path) for path in sorted(tmp_path.glob("sar_*.txt"))]
    results = sar.thresholds(runs)
    assert results[7]["threshold"] - results[7]["ideal"] == pytest.approx(5e-3, abs=0.05e-3)
    assert results[3]["threshold"] - results[3]["ideal"] == pytest.approx(0, abs=0.05e-3)
    assert results[4]["gain"] == pytest.approx(0.9, rel=1e-3)
    assert sar.signs(runs) == (0, 0)


def test_settling(tmp_path):
    print("code 100 to 010 with tau 0.1 ns after 0.3 ns")
    path = write_run(tmp_path / "sar_1.txt", 0.1, 4, later=2)
    tau, settle = sar.settling(sar.conversion(path))
    assert tau == pytest.approx(0.1e-9, rel=0.1)
    assert settle == pytest.approx(0.3e-9 + 3 * 0.1e-9, abs=0.05e-9)


def test_inverted_top_plates_fail(tmp_path):
    print("top plates swapped")
    paths = [write_run(tmp_path / f"sar_{side}.txt", 0.03 * side, 4, swap=True) for side in (-1, 1)]
    with pytest.raises(wrdata.BadTable):
        sar.thresholds([sar.conversion(path) for path in paths])


def test_code_without_its_pair_fails(tmp_path):
    print("code 5 has a single run")
    paths = [write_run(tmp_path / "sar_1.txt", 0.3, 5)]
    with pytest.raises(wrdata.BadTable):
        sar.thresholds([sar.conversion(path) for path in paths])


def test_missing_runs_fail(tmp_path):
    print("no tables at all")
    with pytest.raises(wrdata.BadTable):
        sar.main(tmp_path)


def test_missing_code_fails(tmp_path):
    print("code 6 never tried")
    write_set(tmp_path, skip=6)
    with pytest.raises(wrdata.BadTable):
        sar.main(tmp_path)


def test_table_without_bit_lines_fails(tmp_path):
    print("a table with no QN lines")
    path = tmp_path / "sar_1.txt"
    path.write_text(" time v(topp) v(topn) v(cv) v(clk)\n 0 0.8 0.8 0 0\n 1e-9 0.8 0.8 1.8 0\n")
    with pytest.raises(wrdata.BadTable):
        sar.conversion(path)
