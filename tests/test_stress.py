import numpy as np
import pytest

from meas import stress, wrdata

SPIKE = "tests/cases/stress_spike.txt"
NAMES = ["time", "supply", "vgs_env", "vgd_env", "vds_env", "vbs_env"]


def write(tmp_path, columns, names=NAMES):
    path = tmp_path / "stress.txt"
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(count, supply=2.0, level=1.5):
    time = np.arange(count) * 1e-9
    return [time, np.full(count, supply)] + [np.full(count, level) for _ in range(4)]


def test_spike_record(capsys):
    figures = stress.measure(SPIKE)
    assert figures["over_supply_mv"] == pytest.approx(80)
    assert figures["vgd_max_v"] == pytest.approx(2.08)
    assert figures["vgs_max_v"] == pytest.approx(2.01)
    assert figures["vds_max_v"] == pytest.approx(2.02)
    assert figures["vbs_max_v"] == pytest.approx(1.6)
    printed = capsys.readouterr().out
    assert "in vgd at 2.000 ns" in printed
    assert "over_supply_mv = 80" in printed


def test_single_point_counts(tmp_path):
    columns = flat(200)
    columns[4][137] = 2.3
    figures = stress.measure(write(tmp_path, columns))
    assert figures["over_supply_mv"] == pytest.approx(300)
    assert figures["vds_max_v"] == pytest.approx(2.3)


def test_larger_pair_wins_in_either_order(tmp_path):
    for first, second in ((2, 4), (4, 2)):
        columns = flat(10)
        columns[first][3] = 2.04
        columns[second][6] = 2.09
        figures, pair, when = stress.judge(*stress.load(write(tmp_path, columns)))
        assert figures["over_supply_mv"] == pytest.approx(90)
        assert pair == stress.TERMINAL_PAIRS[NAMES[second]]
        assert when == pytest.approx(6e-9)


def test_excess_follows_the_supply(tmp_path):
    columns = flat(10)
    columns[1][:5] = 1.6
    columns[2][2] = 1.7
    columns[2][8] = 2.0
    figures = stress.measure(write(tmp_path, columns))
    assert figures["over_supply_mv"] == pytest.approx(100)
    assert figures["vgs_max_v"] == pytest.approx(2.0)


def test_bulk_is_not_a_terminal_pair(tmp_path):
    columns = flat(10)
    columns[5][4] = 2.5
    figures = stress.measure(write(tmp_path, columns))
    assert figures["vbs_max_v"] == pytest.approx(2.5)
    assert figures["over_supply_mv"] == pytest.approx(-500)


def test_missing_envelope_fails(tmp_path):
    columns = flat(10)[:5]
    with pytest.raises(wrdata.BadTable):
        stress.measure(write(tmp_path, columns, NAMES[:5]))


def test_negative_magnitude_fails(tmp_path):
    columns = flat(10)
    columns[3][2] = -2.1
    with pytest.raises(wrdata.BadTable):
        stress.measure(write(tmp_path, columns))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text(" time supply vgs_env vgd_env vds_env vbs_env\n 0 2.0 1.0 x 1.0 1.0\n")
    with pytest.raises(wrdata.BadTable):
        stress.measure(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(wrdata.BadTable):
        stress.main(tmp_path)
