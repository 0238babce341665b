import numpy as np
import pytest

from meas import codes, spectrum, wrdata


def second_order_stream(amplitude, count):
    """Ideal eight-level second-order feed-forward loop of the architecture."""
    v1 = v2 = 0.0
    out = []
    for n in range(count):
        u = amplitude * np.sin(2 * np.pi * n / 640)
        k = int(np.clip(np.floor((u + 2 * v1 + v2) * 3.5 + 4), 0, 7))
        y = (2 * k - 7) / 7
        v1, v2 = v1 + u - y, v2 + v1
        out.append(y)
    return np.array(out)


def test_ideal_second_order_stream_reads_above_85_db():
    samples = spectrum.record(second_order_stream(10 ** (-3 / 20), 64 + 1280))
    assert len(samples) == 1280
    assert spectrum.sndr(samples) > 85


def test_known_spur_sets_the_reading():
    n = np.arange(1280)
    tone = 0.7 * np.sin(2 * np.pi * 2 * n / 1280)
    spur = 0.7e-3 * np.sin(2 * np.pi * 6 * n / 1280 + 0.3)
    assert spectrum.sndr(tone + spur) == pytest.approx(60.0, abs=0.05)


def test_spur_outside_the_band_is_ignored():
    n = np.arange(1280)
    tone = 0.7 * np.sin(2 * np.pi * 2 * n / 1280)
    spur = 0.07 * np.sin(2 * np.pi * 40 * n / 1280)
    inband = 0.7e-4 * np.sin(2 * np.pi * 8 * n / 1280)
    assert spectrum.sndr(tone + spur + inband) == pytest.approx(80.0, abs=0.1)


def test_offset_is_not_noise():
    n = np.arange(1280)
    tone = 0.7 * np.sin(2 * np.pi * 2 * n / 1280)
    spur = 0.7e-3 * np.sin(2 * np.pi * 6 * n / 1280)
    assert spectrum.sndr(tone + spur + 0.2) == pytest.approx(60.0, abs=0.05)


def test_partial_period_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(np.zeros(1000))


def test_half_period_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(np.zeros(320))


def test_ideal_stream_of_one_period_reads_above_85_db():
    samples = spectrum.record(second_order_stream(10 ** (-3 / 20), 64 + 640))
    assert len(samples) == 640
    assert spectrum.sndr(samples) > 85


@pytest.mark.parametrize("phase", [0.0, 0.4, 1.3, 2.9])
def test_one_period_reads_a_known_spur_at_any_tone_phase(phase):
    n = np.arange(640)
    tone = 0.7 * np.sin(2 * np.pi * n / 640 + phase)
    spur = 0.7e-3 * np.sin(2 * np.pi * 3 * n / 640 + 0.3)
    assert spectrum.sndr(tone + spur) == pytest.approx(60.0, abs=0.05)


def test_one_period_counts_the_second_harmonic_and_not_the_offset():
    n = np.arange(640)
    tone = 0.7 * np.sin(2 * np.pi * n / 640)
    second = 0.7e-4 * np.sin(2 * np.pi * 2 * n / 640)
    outside = 0.07 * np.sin(2 * np.pi * 20 * n / 640)
    assert spectrum.sndr(tone + second + outside + 0.2) == pytest.approx(80.0, abs=0.05)


def test_short_stream_fails():
    with pytest.raises(ValueError):
        spectrum.record(np.zeros(64 + 600))


def write_table(path, rows):
    path.write_text(" time p1 c2 c1 c0\n" + "".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows))


def test_codes_are_read_before_each_p1_edge(tmp_path):
    # two samples: code 6 (110) then code 1 (001)
    rows = [(0, 0, 0, 0, 0), (1, 1.8, 0, 0, 0), (2, 0, 1.8, 1.8, 0), (3, 0, 1.8, 1.8, 0),
            (4, 1.8, 1.8, 1.8, 0), (5, 0, 0, 0, 1.8), (6, 1.8, 0, 0, 1.8)]
    write_table(tmp_path / "codes.txt", rows)
    stream, times = codes.read(tmp_path / "codes.txt")
    assert list(stream) == [0, 6, 1]
    assert list(times) == [1, 4, 6]


def test_levels_of_the_codes():
    assert list(codes.level([0, 4, 7])) == pytest.approx([-1, 1 / 7, 1])
    with pytest.raises(ValueError):
        codes.level([8])


def test_flat_p1_fails(tmp_path):
    write_table(tmp_path / "codes.txt", [(0, 0, 0, 0, 0), (1, 0, 1.8, 0, 0)])
    with pytest.raises(wrdata.BadTable):
        codes.read(tmp_path / "codes.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(wrdata.BadTable):
        spectrum.main(["--dir", str(tmp_path)])
