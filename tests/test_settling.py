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


def write_run(path, time, value, common=None):
    common = np.full_like(time, 0.8) if common is None else common
    rows = [f" {t:.12e} {v:.12e} {c:.12e}" for t, v, c in zip(time, value, common)]
    path.write_text(" time v1 vcmout\n" + "\n".join(rows) + "\n")


def write_ends(path, short_ends, long_ends):
    rows = [f" {i} {short:.12e} {long:.12e}" for i, (short, long) in enumerate(zip(short_ends, long_ends))]
    path.write_text(" window short_end long_end\n" + "\n".join(rows) + "\n")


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
    write_ends(tmp_path / "settle_ends.txt", ENDS, ENDS)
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


def common_mode_run(errors_mv):
    """Output common mode that sits at 0.8 V plus the given error at each window end."""
    time = np.linspace(0, 2e-6, 2001)
    common = np.full_like(time, 0.8)
    for end, error in zip(ENDS, errors_mv):
        near = np.abs(time - end) < 20e-9
        common[near] += error * 1e-3
    return {"time": time, "v1": np.zeros_like(time), "vcmout": common}


def test_common_mode_error_is_read_at_each_window_end():
    print("common mode 0.8 V with 1 to 7 mV added at the window ends")
    errors = settling.common_mode_errors(common_mode_run([1, 2, 3, 4, 5, 6, 7]), ENDS)
    assert errors * 1e3 == pytest.approx([1, 2, 3, 4, 5, 6, 7], abs=1e-6)


def test_worst_common_mode_error_of_either_sign_is_the_figure(tmp_path, capsys):
    print("one large common-mode error of each sign, in both orders, in mV")
    for errors_mv in ([0.5, -3.0, 1.0, 0, 0, 0, 0], [3.0, -0.5, -1.0, 0, 0, 0, 0]):
        run = common_mode_run(errors_mv)
        write_run(tmp_path / "settle_short.txt", run["time"], run["v1"], run["vcmout"])
        write_run(tmp_path / "settle_long.txt", run["time"], run["v1"])
        write_ends(tmp_path / "settle_ends.txt", ENDS, ENDS)
        settling.main(tmp_path)
        printed = capsys.readouterr().out
        assert float(printed.split("cm_err_mv = ")[1].split()[0]) == pytest.approx(3.0, rel=1e-6)


def test_missing_common_mode_fails(tmp_path):
    print("a short run without the common mode")
    time = np.linspace(0, 2e-6, 101)
    (tmp_path / "settle_short.txt").write_text(" time v1\n" + "\n".join(f" {x:.12e} 0" for x in time) + "\n")
    write_run(tmp_path / "settle_long.txt", time, np.zeros_like(time))
    write_ends(tmp_path / "settle_ends.txt", ENDS, ENDS)
    with pytest.raises(wrdata.BadTable, match="vcmout"):
        settling.main(tmp_path)
