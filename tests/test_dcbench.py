import numpy as np
import pytest

from model import dcbench


def test_difference_of_known_means_and_its_sign():
    # codes 6 and 5 alternate: mean level 4/7; all 6: 5/7
    mixed = [6, 5] * 32
    high = [6] * 64
    step = 100 * (1 / 7) / 2
    assert dcbench.difference_pct(high, mixed) == pytest.approx(step)
    assert dcbench.difference_pct(mixed, high) == pytest.approx(-step)


def test_difference_reads_only_the_last_cycles():
    assert dcbench.difference_pct([0] * 10 + [6] * 64, [6] * 64) == pytest.approx(0, abs=1e-12)


def test_too_few_conversions_fail():
    with pytest.raises(ValueError):
        dcbench.mean_level(np.full(10, 4))


def test_the_bench_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        dcbench.main([])
