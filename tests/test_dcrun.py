import numpy as np
import pytest

from meas import dcrun, wrdata


def test_mean_error_of_known_codes():
    # codes 6 and 5 alternate: mean level (5/7 + 3/7)/2 = 4/7 V
    stream = [0, 0] + [6, 5] * 32
    assert dcrun.mean_error_pct(stream, 0.8) == pytest.approx(100 * (4 / 7 - 0.8) / 2)
    assert dcrun.mean_error_pct(stream, 4 / 7) == pytest.approx(0, abs=1e-12)


def test_mean_error_sign_follows_the_output():
    assert dcrun.mean_error_pct([7] * 64, 0.8) > 0
    assert dcrun.mean_error_pct([0] * 64, -0.8) < 0


def test_mean_error_takes_only_the_last_cycles():
    assert dcrun.mean_error_pct([0] * 10 + [7] * 64, 1.0) == pytest.approx(0, abs=1e-12)


def test_too_few_codes_fail():
    with pytest.raises(ValueError):
        dcrun.mean_error_pct([4] * 10, 0.0)


def table(**vectors):
    return {"time": np.array([0.0, 1.0, 2.0, 3.0])} | {name: np.array(value, dtype=float) for name, value in vectors.items()}


def test_headroom_finds_the_nearer_rail_in_either_order():
    low_first = table(vdd=[1.6] * 4, o1p=[0.8, 0.3, 0.8, 0.8], o1n=[0.8, 0.8, 1.2, 0.8])
    high_first = table(vdd=[1.6] * 4, o1p=[0.8, 1.2, 0.8, 0.8], o1n=[0.8, 0.8, 0.3, 0.8])
    assert dcrun.headroom(low_first, ("o1p", "o1n")) == pytest.approx(0.3)
    assert dcrun.headroom(high_first, ("o1p", "o1n")) == pytest.approx(0.3)
    near_top = table(vdd=[1.6] * 4, o1p=[0.8, 1.45, 0.8, 0.8], o1n=[0.8, 0.5, 0.8, 0.8])
    assert dcrun.headroom(near_top, ("o1p", "o1n")) == pytest.approx(0.15)


def test_headroom_ignores_time_before_start():
    early = table(vdd=[1.6] * 4, o1p=[0.05, 0.8, 0.8, 0.8], o1n=[0.8] * 4)
    assert dcrun.headroom(early, ("o1p", "o1n"), start=1.0) == pytest.approx(0.8)


def test_headroom_of_a_missing_vector_fails():
    with pytest.raises(wrdata.BadTable):
        dcrun.headroom(table(vdd=[1.6] * 4), ("o1p",))


def test_mean_current_over_whole_cycles():
    time = np.linspace(0, 4e-6, 4001)
    current = 300e-6 + 100e-6 * np.sin(2 * np.pi * time / 1e-6)
    wave = {"time": time, "idd": current}
    assert dcrun.mean_current(wave, 1e-6, 3e-6) == pytest.approx(300e-6, rel=1e-4)
    assert dcrun.mean_current(wave, 1e-6, 1.25e-6) == pytest.approx(300e-6 + 400e-6 / (2 * np.pi), rel=1e-3)


def test_mean_current_outside_the_run_fails():
    wave = {"time": np.array([0.0, 1.0]), "idd": np.array([1.0, 1.0])}
    with pytest.raises(wrdata.BadTable):
        dcrun.mean_current(wave, 0.5, 2.0)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(wrdata.BadTable):
        dcrun.main(["--input", "0.8", "--dir", str(tmp_path)])
