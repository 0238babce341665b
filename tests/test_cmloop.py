import math

import numpy as np
import pytest

from meas import cmloop, wrdata
from tests.test_loopgain import FREQUENCY, exact_margin, two_pole, write_loop


def one_pole(frequency, pole, gain=2000):
    return gain / (1 + 1j * frequency / pole)


def write_poles(folder, first, second):
    write_loop(folder / "pole_p1.txt", FREQUENCY, one_pole(FREQUENCY, first))
    write_loop(folder / "pole_p2.txt", FREQUENCY, one_pole(FREQUENCY, second))


def read_figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("first, second", [(8e6, 20e6), (20e6, 8e6)])
def test_lower_margin_of_the_two_phases_is_reported(tmp_path, capsys, first, second):
    print(f"gain 10, second poles {first:g} (P1) and {second:g} Hz (P2)")
    write_loop(tmp_path / "loop_p1.txt", FREQUENCY, two_pole(FREQUENCY, 10, 300e3, first))
    write_loop(tmp_path / "loop_p2.txt", FREQUENCY, two_pole(FREQUENCY, 10, 300e3, second))
    write_poles(tmp_path, 30e6, 30e6)
    cmloop.main(tmp_path)
    printed = read_figures(capsys.readouterr().out)
    p1 = exact_margin(10, 300e3, first)
    p2 = exact_margin(10, 300e3, second)
    assert printed["pm_p1_deg"] == pytest.approx(p1[1], abs=0.2)
    assert printed["pm_p2_deg"] == pytest.approx(p2[1], abs=0.2)
    assert printed["ugf_p1_mhz"] == pytest.approx(p1[0] / 1e6, rel=0.01)
    assert printed["ugf_p2_mhz"] == pytest.approx(p2[0] / 1e6, rel=0.01)
    assert printed["pm_deg"] == pytest.approx(min(p1[1], p2[1]), abs=0.2)
    assert printed["gain_p1"] == pytest.approx(10, rel=0.01)


def test_gain_of_five_is_read_and_a_wrong_sign_fails(tmp_path):
    print("a loop with a gain of 5 is read, its inverse is not")
    ratio = two_pole(FREQUENCY, 5, 300e3, 20e6)
    crossover, _ = cmloop.loopgain.margin(FREQUENCY, ratio, least=cmloop.LEAST_GAIN)
    assert crossover == pytest.approx(exact_margin(5, 300e3, 20e6)[0], rel=0.01)
    assert crossover == pytest.approx(300e3 * math.sqrt(24), rel=0.05)
    with pytest.raises(wrdata.BadTable):
        cmloop.loopgain.margin(FREQUENCY, -ratio, least=cmloop.LEAST_GAIN)


@pytest.mark.parametrize("first, second, gain_p1, gain_p2",
                         [(20e6, 40e6, 10, 5), (40e6, 20e6, 10, 5), (20e6, 40e6, 5, 10), (40e6, 20e6, 5, 10)])
def test_faster_crossover_is_set_against_slower_pole(tmp_path, capsys, first, second, gain_p1, gain_p2):
    print(f"first-stage poles {first:g} (P1) and {second:g} Hz (P2), loop gains {gain_p1} and {gain_p2}")
    write_loop(tmp_path / "loop_p1.txt", FREQUENCY, two_pole(FREQUENCY, gain_p1, 300e3, 10e6))
    write_loop(tmp_path / "loop_p2.txt", FREQUENCY, two_pole(FREQUENCY, gain_p2, 300e3, 10e6))
    write_poles(tmp_path, first, second)
    cmloop.main(tmp_path)
    printed = read_figures(capsys.readouterr().out)
    faster = exact_margin(10, 300e3, 10e6)[0]
    assert faster > 2 * exact_margin(5, 300e3, 10e6)[0] * 0.9
    assert printed["cm_pole_mhz"] == pytest.approx(20, rel=0.01)
    assert printed["pole_ratio"] == pytest.approx(faster / 20e6, rel=0.02)


def test_closed_loop_bandwidth_is_the_pole():
    print("one pole at 25 MHz, then a loop of gain 100 and pole 100 kHz, closed")
    assert cmloop.bandwidth(FREQUENCY, one_pole(FREQUENCY, 25e6)) == pytest.approx(25e6, rel=0.01)
    loop = 100 / (1 + 1j * FREQUENCY / 100e3)
    assert cmloop.bandwidth(FREQUENCY, loop / (1 + loop)) == pytest.approx(101 * 100e3, rel=0.01)


def test_inverted_or_flat_response_fails():
    print("a response of the wrong sign, and one that never falls, must fail")
    with pytest.raises(wrdata.BadTable, match="not positive"):
        cmloop.bandwidth(FREQUENCY, -one_pole(FREQUENCY, 25e6))
    with pytest.raises(wrdata.BadTable, match="never falls"):
        cmloop.bandwidth(FREQUENCY, np.full(FREQUENCY.size, 2000, dtype=complex))


def test_missing_pole_table_fails(tmp_path):
    print("a folder without the first-stage response must fail")
    write_loop(tmp_path / "loop_p1.txt", FREQUENCY, two_pole(FREQUENCY, 10, 300e3, 20e6))
    write_loop(tmp_path / "loop_p2.txt", FREQUENCY, two_pole(FREQUENCY, 10, 300e3, 20e6))
    with pytest.raises(wrdata.BadTable, match="pole_p1.txt"):
        cmloop.main(tmp_path)


def test_missing_phase_fails(tmp_path):
    print("a folder with only the P2 table must fail")
    write_loop(tmp_path / "loop_p2.txt", FREQUENCY, two_pole(FREQUENCY, 10, 300e3, 20e6))
    with pytest.raises(wrdata.BadTable, match="loop_p1.txt"):
        cmloop.main(tmp_path)


def test_garbled_table_fails(tmp_path):
    print("a table with a word for a number must fail")
    write_loop(tmp_path / "loop_p1.txt", FREQUENCY, two_pole(FREQUENCY, 10, 300e3, 20e6))
    (tmp_path / "loop_p2.txt").write_text(" frequency t t\n 1e3 ten 0\n")
    with pytest.raises(wrdata.BadTable):
        cmloop.main(tmp_path)
