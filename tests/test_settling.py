import math

import numpy as np
import pytest

from meas import settling, wrdata

STEP = 1 / 7
TAU = 10e-9


def staircase(time, ends, tau):
    """V1 of seven DAC steps, each settling with one time constant."""
    value = np.zeros_like(time)
    for start in ends - 90e-9:
        later = time > start
        value[later] += STEP * (1 - np.exp(-(time[later] - start) / tau))
    return value


def write_run(path, time, value):
    rows = [f" {t:.12e} {v:.12e}" for t, v in zip(time, value)]
    path.write_text(" time v1\n" + "\n".join(rows) + "\n")


ENDS = 1e-6 + 100e-9 * np.arange(1, 8)


def test_single_pole_error_is_read():
    print("seven steps with tau = 10 ns, windows of 90 ns")
    time = np.linspace(0, 2e-6, 20001)
    short = {"time": time, "v1": staircase(time, ENDS, TAU)}
    long = {"time": time, "v1": staircase(time, ENDS, TAU / 100)}
    errors = settling.window_errors(short, long, ENDS, ENDS)
    expected = 100 * math.exp(-9)
    assert settling.error_pct(errors) == pytest.approx(expected, rel=0.02)


def test_long_run_is_read_at_its_own_ends():
    print("long run stretched ten times in time")
    time = np.linspace(0, 2e-6, 20001)
    short = {"time": time, "v1": staircase(time, ENDS, TAU)}
    long = {"time": time * 10, "v1": staircase(time, ENDS, TAU / 100)}
    errors = settling.window_errors(short, long, ENDS, ENDS * 10)
    assert settling.error_pct(errors) == pytest.approx(100 * math.exp(-9), rel=0.02)


def test_sign_of_the_error_does_not_matter_and_the_worst_is_taken():
    print("one large error of each sign, in both orders")
    for errors in ([0.1e-3, -0.5e-3, 0.2e-3], [-0.2e-3, 0.5e-3, -0.1e-3]):
        assert settling.error_pct(np.array(errors)) == pytest.approx(0.5e-3 / STEP * 100)


def test_files_give_the_figure(tmp_path, capsys):
    print("runs written as the deck writes them")
    time = np.linspace(0, 2e-6, 4001)
    write_run(tmp_path / "settle_short.txt", time, staircase(time, ENDS, 20e-9))
    write_run(tmp_path / "settle_long.txt", time, staircase(time, ENDS, 0.1e-9))
    rows = [f" {i} {end:.12e} {end:.12e}" for i, end in enumerate(ENDS)]
    (tmp_path / "settle_ends.txt").write_text(" window short_end long_end\n" + "\n".join(rows) + "\n")
    settling.main(tmp_path)
    printed = capsys.readouterr().out
    figure = float(printed.split("err_pct = ")[1].split()[0])
    assert figure == pytest.approx(100 * math.exp(-4.5), rel=0.05)


def test_end_outside_the_run_fails():
    print("a window end past the waveform")
    time = np.linspace(0, 1e-6, 101)
    run = {"time": time, "v1": np.zeros_like(time)}
    with pytest.raises(wrdata.BadTable):
        settling.window_errors(run, run, [2e-6], [2e-6])


def test_missing_run_fails(tmp_path):
    print("no long run written")
    time = np.linspace(0, 2e-6, 101)
    write_run(tmp_path / "settle_short.txt", time, np.zeros_like(time))
    with pytest.raises(wrdata.BadTable):
        settling.main(tmp_path)
