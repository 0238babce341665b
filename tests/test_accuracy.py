import numpy as np
import pytest

from meas import accuracy, wrdata


def sample_table(levels, period=1.0):
    # p1 rises at the middle of each period; v1 steps to each level just before
    time = np.arange(0, len(levels) * period, period / 100)
    p1 = np.where((time % period) >= period / 2, 1.8, 0.0)
    v1 = np.array([levels[min(int(t // period), len(levels) - 1)] for t in time])
    return {"time": time, "p1": p1, "v1": v1}


def test_rising_edges_are_found_and_not_falling_ones():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    vector = np.array([0.0, 1.0, 0.0, 0.0, 2.0])
    assert accuracy.rising_edges(time, vector, 0.5) == pytest.approx([0.5, 3.25])


def test_v1_read_at_each_sample():
    table = sample_table([0.1, 0.2, -0.3, 0.4])
    assert accuracy.v1_at_samples(table) == pytest.approx([0.1, 0.2, -0.3, 0.4])


def test_increment_error_sees_a_gain_error_not_an_offset():
    reference = np.array([0.0, 0.1, 0.3, 0.0])
    offset = reference + 0.05
    gain = reference * 1.01
    assert accuracy.increment_error(offset, reference) == pytest.approx([0, 0, 0], abs=1e-15)
    assert accuracy.increment_error(gain, reference) == pytest.approx([0.001, 0.002, -0.003])
    assert accuracy.increment_error(reference, gain) == pytest.approx([-0.001, -0.002, 0.003])


def test_first_difference_of_codes():
    assert accuracy.first_difference([3, 6, 7, 6], [3, 6, 5, 6]) == 2
    assert accuracy.first_difference([3, 6], [3, 6, 5]) == 2


def test_too_short_runs_fail():
    with pytest.raises(ValueError):
        accuracy.increment_error([0.0, 0.1], [0.0, 0.1])
    with pytest.raises(wrdata.BadTable):
        accuracy.v1_at_samples(sample_table([0.1, 0.2]))


def test_missing_run_fails(tmp_path):
    with pytest.raises(wrdata.BadTable):
        accuracy.main(["--deck", str(tmp_path), "--reference", str(tmp_path)])
