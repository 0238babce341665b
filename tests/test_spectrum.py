from pathlib import Path

import numpy as np
import pytest

from meas import codes, spectrum, wrdata

CASES = Path(__file__).parent / "cases"
TONE_DBFS = -3


def second_order_stream(amplitude, count, phase=0.0, v1=0.0, v2=0.0):
    """Ideal eight-level second-order feed-forward loop of the architecture."""
    out = []
    for n in range(count):
        u = amplitude * np.sin(2 * np.pi * n / 640 + phase)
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


@pytest.mark.parametrize("phase", [0.0, 0.39, 1.57, 2.9])
def test_one_period_counts_the_second_harmonic_and_not_the_offset(phase):
    n = np.arange(640)
    tone = 0.7 * np.sin(2 * np.pi * n / 640 + phase)
    second = 0.7e-4 * np.sin(2 * np.pi * 2 * n / 640 + 0.7)
    outside = 0.07 * np.sin(2 * np.pi * 20 * n / 640)

    assert spectrum.sndr(tone + second + outside + 0.2) == pytest.approx(80.0, abs=0.05)


def start_cases(count, seed=20261223):
    rng = np.random.default_rng(seed)
    return [tuple(float(value) for value in (rng.uniform(0, 2 * np.pi), *rng.uniform(-0.3, 0.3, 2)))
            for _ in range(count)]


NAMED_PHASES = [(phase, 0.0, 0.0) for phase in (0.39, 0.79, 1.57, 1.96)]


@pytest.mark.parametrize("phase, v1, v2", NAMED_PHASES + start_cases(20),
                         ids=lambda value: f"{value:.2f}")
def test_ideal_one_period_reads_above_80_db_at_any_phase_and_start(phase, v1, v2):
    stream = second_order_stream(10 ** (TONE_DBFS / 20), 64 + 640, phase, v1, v2)
    reading = spectrum.sndr(spectrum.record(stream))
    print(f"phase {phase:.2f} rad, v1 {v1:+.2f}, v2 {v2:+.2f}: {reading:.1f} dB")
    assert reading > 80


@pytest.mark.parametrize("phase", [0.39, 0.79, 1.57, 1.96])
def test_ideal_one_period_reads_known_harmonics(phase):
    amplitude = 10 ** (TONE_DBFS / 20)
    stream = second_order_stream(amplitude, 64 + 640, phase)
    x = 2 * np.pi * np.arange(64 + 640) / 640 + phase

    # add the harmonics of u + a2 u^2 + a3 u^3, each at -70 dBc
    harmonic = amplitude * 10 ** (-70 / 20)
    distorted = stream - harmonic * np.cos(2 * x) - harmonic * np.sin(3 * x)
    expected = 70 - 10 * np.log10(2)
    reading = spectrum.sndr(spectrum.record(distorted))
    print(f"phase {phase:.2f} rad: {reading:.2f} dB against {expected:.2f} dB")
    assert reading == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("order", [2, 3])
@pytest.mark.parametrize("phase", [0.39, 1.57])
def test_ideal_one_period_reads_a_lone_harmonic(phase, order):
    amplitude = 10 ** (TONE_DBFS / 20)
    stream = second_order_stream(amplitude, 64 + 640, phase)
    x = 2 * np.pi * np.arange(64 + 640) / 640 + phase
    distorted = stream - amplitude * 10 ** (-50 / 20) * np.sin(order * x + 0.5)

    assert spectrum.sndr(spectrum.record(distorted)) == pytest.approx(50.0, abs=0.3)


def test_one_period_reads_a_white_floor_within_1_db():
    rng = np.random.default_rng(20261223)
    n = np.arange(640)

    # 1e-3 rms over 320 bins, four of them (bins 2 to 5) in the band
    expected = 10 * np.log10(0.7 ** 2 / 2 / (1e-6 * 4 / 320))
    readings = [spectrum.sndr(0.7 * np.sin(2 * np.pi * n / 640 + rng.uniform(0, 2 * np.pi))
                              + rng.normal(0, 1e-3, 640)) for _ in range(100)]
    assert np.mean(readings) == pytest.approx(expected, abs=1.0)


def test_block_means_show_a_start_up_tail():
    n = np.arange(640)
    tail = 0.01 * np.exp(-n / 20)
    means = spectrum.block_means(0.7 * np.sin(2 * np.pi * n / 640 + 1.0) + tail)
    assert len(means) == 8
    assert means[0] == pytest.approx(tail[:80].mean(), rel=0.2)
    assert np.all(np.abs(means[1:]) < means[0] / 5)


def test_stuck_codes_fail():
    with pytest.raises(ValueError):
        spectrum.sndr(np.full(640, 1 / 7))


def test_record_with_a_lost_sample_fails():
    samples = spectrum.record(second_order_stream(10 ** (TONE_DBFS / 20), 64 + 640))
    samples[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr(samples)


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


@pytest.mark.parametrize("table", ["codes_garbled.txt", "codes_without_c1.txt"])
def test_garbled_table_fails(table):
    with pytest.raises(wrdata.BadTable):
        spectrum.main(["--dir", str(CASES), "--table", table])


def test_main_prints_the_figure_and_the_block_means(tmp_path, capsys):
    stream = second_order_stream(10 ** (TONE_DBFS / 20), 64 + 640, 1.57)
    rows = []
    for index, level in enumerate(stream):
        code = int(round((7 * level + 7) / 2))
        bits = [1.8 * (code >> shift & 1) for shift in (2, 1, 0)]
        rows += [(2 * index, 0, *bits), (2 * index + 1, 1.8, *bits)]
    write_table(tmp_path / "typ_logic.txt", rows)
    assert spectrum.main(["--dir", str(tmp_path)]) == 0

    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert set(figures) == {"samples", "sndr_db"}
    assert float(figures["samples"]) == 640
    assert float(figures["sndr_db"]) > 80
    means = [line for line in lines if line.startswith("residual block means")]
    assert len(means) == 1
    assert len(means[0].split(": ")[1].split()) == spectrum.BLOCKS
