import numpy as np
import pytest

from meas import startup, wrdata

OVERSHOOT = "tests/cases/startup_overshoot.txt"


def write(tmp_path, time, current):
    path = tmp_path / "startup.txt"
    lines = [" time iref"] + [f" {t:.9e} {i:.9e}" for t, i in zip(time, current)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_overshoot_record(capsys):
    final, settled = startup.measure(OVERSHOOT)
    assert final == pytest.approx(10e-6)
    # the dip to 9.3 uA at 8 us is the last sample outside 5 %
    assert settled == pytest.approx(9e-6)
    printed = capsys.readouterr().out
    assert "iref_ua = 10" in printed
    assert "time_us = 9" in printed


def test_exponential_settling(tmp_path):
    time = np.linspace(0, 40e-6, 4001)
    current = 8e-6 * (1 - np.exp(-np.maximum(time - 2e-6, 0) / 1e-6))
    final, settled = startup.measure(write(tmp_path, time, current))
    assert final == pytest.approx(8e-6, rel=1e-6)
    assert settled == pytest.approx(2e-6 + np.log(20) * 1e-6, abs=2e-8)


def test_later_excursion_wins(tmp_path):
    time = np.arange(0, 41) * 1e-6
    for early, late in ((3, 12), (12, 3)):
        current = np.full(len(time), 5e-6)
        current[early] = 7e-6
        current[late] = 4e-6
        final, settled = startup.measure(write(tmp_path, time, current))
        assert settled == pytest.approx((max(early, late) + 1) * 1e-6)


def test_reversed_sign_fails(tmp_path):
    time = np.arange(0, 41) * 1e-6
    with pytest.raises(wrdata.BadTable):
        startup.measure(write(tmp_path, time, np.full(len(time), -10e-6)))


def test_unsettled_record_fails(tmp_path):
    time = np.arange(0, 41) * 1e-6
    with pytest.raises(wrdata.BadTable):
        startup.measure(write(tmp_path, time, time * 1.0))


def test_missing_table_fails(tmp_path):
    with pytest.raises(wrdata.BadTable):
        startup.main(tmp_path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text(" time iref\n 0 0\n 1e-6 ?\n")
    with pytest.raises(wrdata.BadTable):
        startup.measure(path)


def test_wrong_vector_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text(" time i(vdd)\n" + "".join(f" {k}e-6 1e-5\n" for k in range(20)))
    with pytest.raises(wrdata.BadTable):
        startup.measure(path)
