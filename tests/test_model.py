"""Converter model"""

import json
from pathlib import Path

import numpy as np
import pytest

from model import bench, build, loop, mim, netlist, noise, spectrum

CASES = Path(__file__).parent / "cases"
UNIT = 143e-15


def ideal(runs=1, cs_ratio=1.0, **options):
    ones = np.ones(runs)
    return loop.Circuit(
        cs=7 * UNIT * cs_ratio * ones, cf=7 * UNIT * ones, cd=UNIT * ones, cp1=0.0,
        cs2=2 * UNIT * ones, cf2=2 * UNIT * ones, cp2=0.0,
        sar={"b2": 4 * 50e-15 * ones, "b1": 2 * 50e-15 * ones, "b0": 50e-15 * ones, "spare": 50e-15 * ones},
        signals={"b2": "v1", "b1": "u", "b0": "v2", "spare": "v2"},
        thermal=False, **options)


def band_power(error, band=spectrum.BAND, rate=spectrum.SAMPLE_RATE):
    """In-band power of a record through a Hann window, normalised to the window's power."""
    window = np.hanning(len(error) + 1)[:-1]
    power = np.abs(np.fft.rfft(error * window)) ** 2
    top = int(band / rate * len(error))
    return 2 * power[1: top + 1].sum() / (len(error) * np.sum(window**2))


def test_ideal_loop_noise_is_the_shaped_quantization_step():
    print("ideal loop against step^2/12 times the band integral of |NTF|^2")
    u = spectrum.tone(0.7, length=spectrum.LENGTH)[None, :]
    codes = loop.simulate(ideal(), u)
    error = loop.levels(codes[0, spectrum.SETTLING:]) - u[0, spectrum.SETTLING:]
    step = 2 / 7
    freq = np.linspace(0, spectrum.BAND, 20001)
    ntf = np.abs(1 - np.exp(-2j * np.pi * freq / spectrum.SAMPLE_RATE)) ** 4
    expected = step**2 / 12 * 2 / spectrum.SAMPLE_RATE * np.trapezoid(ntf, freq)
    measured = band_power(error)
    assert abs(10 * np.log10(measured / expected)) < 1.0


def test_input_capacitor_sets_the_gain():
    print("CS 1% above 7 CD gives a mean output 1% above the input")
    u = np.full((2, 4096), 0.37)
    low, high = loop.levels(loop.simulate(ideal(2, cs_ratio=1.0), u)).mean(axis=1), None
    high = loop.levels(loop.simulate(ideal(2, cs_ratio=1.01), u)).mean(axis=1)
    assert low == pytest.approx(0.37, abs=2e-4)
    assert high == pytest.approx(0.37 * 1.01, abs=2e-4)


def test_negative_input_and_sign():
    u = np.full((1, 2048), -0.6)
    assert loop.levels(loop.simulate(ideal(), u)).mean() == pytest.approx(-0.6, abs=5e-4)


def test_settling_residue_lowers_the_dac_charge():
    print("a residue takes a share of each pulse back, and CS a share of the last")
    u = np.full((1, 4096), 0.37)
    residue = 0.3
    codes = loop.simulate(ideal(residue=residue), u)[0]
    cnode = 7 * UNIT + 7 * UNIT + UNIT
    weights = np.full(7, 1 - residue * UNIT / cnode)
    weights[-1] = 1 - residue * (UNIT + 7 * UNIT) / cnode
    delivered = (loop.SIGNS[codes] * weights).sum(axis=1).mean() * UNIT
    assert delivered == pytest.approx(0.37 * 7 * UNIT, rel=1e-3)
    plain = loop.levels(loop.simulate(ideal(), u)).mean()
    assert loop.levels(codes).mean() - plain > 0.01


def test_zero_mismatch_gives_the_ideal_codes(monkeypatch):
    caps, sar, signals, parasitic = netlist.read(CASES / "model_cells.spice")
    blocks = json.loads((CASES / "model_blocks.json").read_text())
    unit_c = {(8.3, 8.3): UNIT, (4.85, 4.85): 50e-15}
    u = np.vstack([spectrum.tone(0.7, length=2048, settling=0)] * 2)
    monkeypatch.setattr(mim, "MATCHING", 0.0)
    flat = build.circuit(caps, sar, signals, parasitic, unit_c, blocks, [None, 5], thermal=False)
    codes = loop.simulate(flat, u)
    assert np.array_equal(codes[0], codes[1])
    monkeypatch.setattr(mim, "MATCHING", 4.7e-3)
    drawn = build.circuit(caps, sar, signals, parasitic, unit_c, blocks, [None, 5], thermal=False)
    assert drawn.cs[0] != drawn.cs[1]


def test_mismatch_sigma_is_the_kit_figure():
    assert mim.sigma(8.3, 8.3) == pytest.approx(4.7e-3 / 8.45)


def test_sar_thresholds():
    print("the search puts its thresholds at S = 0, +/-2/7, +/-4/7, +/-6/7")
    edges = np.array([-6, -4, -2, 0, 2, 4, 6]) / 7
    for k, edge in enumerate(edges):
        for side, code in ((-1e-3, k), (1e-3, k + 1)):
            u = np.full((1, 1), edge + side)
            assert loop.simulate(ideal(), u)[0, 0] == code


def test_netlist_groups_and_signals():
    caps, sar, signals, parasitic = netlist.read(CASES / "model_cells.spice")
    assert netlist.count(caps) == {"cf": [2, 2], "cs": [2, 2], "cd": [1, 1], "cs2": [1, 1], "cf2": [2, 2]}
    assert signals == {"b2": "v1", "b1": "u", "b0": "v2", "spare": "v2"}
    gate = netlist.GATE_CAPACITANCE * 10e-12
    assert parasitic["cp1"] == pytest.approx((10e-15 + gate + 10e-15 + gate) / 2)
    assert parasitic["cp2"] == pytest.approx(5e-15)


def test_netlist_reads_a_swapped_tracking_switch(tmp_path):
    text = (CASES / "model_cells.spice").read_text()
    text = text.replace("XTP2 V1P b2p", "XTP2 UP b2p").replace("XTN2 V1N b2n", "XTN2 UN b2n")
    text = text.replace("XTP1 UP b1p", "XTP1 V1P b1p").replace("XTN1 UN b1n", "XTN1 V1N b1n")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    _, _, signals, _ = netlist.read(path)
    assert signals["b2"] == "u" and signals["b1"] == "v1"


def test_netlist_without_a_group_fails(tmp_path):
    text = (CASES / "model_cells.spice").read_text()
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Xcd")))
    with pytest.raises(netlist.NetlistError):
        netlist.read(path)
    with pytest.raises(netlist.NetlistError):
        netlist.read(tmp_path / "missing.spice")


@pytest.mark.parametrize("damage", ["missing", "garbled", "sign", "residue"])
def test_bad_block_results_fail(damage):
    caps, sar, signals, parasitic = netlist.read(CASES / "model_cells.spice")
    blocks = json.loads((CASES / "model_blocks.json").read_text())
    unit_c = {(8.3, 8.3): UNIT, (4.85, 4.85): 50e-15}
    if damage == "missing":
        del blocks["ota1_transfer"]
    elif damage == "garbled":
        blocks["ota2_transfer"]["vin"][3] = "nan?"
    elif damage == "sign":
        blocks["ota1_transfer"]["vin"] = [-v for v in blocks["ota1_transfer"]["vin"]]
    else:
        blocks["settle_residue"] = "0.1%"
    with pytest.raises(build.BlockError):
        build.circuit(caps, sar, signals, parasitic, unit_c, blocks, [None])


def test_bench_fails_on_a_garbled_block_file(tmp_path, monkeypatch):
    bad = tmp_path / "blocks.json"
    bad.write_text('{"ota1_transfer": ')
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(mim, "capacitance", lambda header, sizes, folder: {s: UNIT for s in sizes})
    with pytest.raises(build.BlockError):
        bench.main(["--blocks", str(bad)])


def test_sndr_of_a_known_tone_and_floor():
    print("a -3 dBFS tone over a known white floor")
    length = 2**16
    rng = np.random.default_rng(7)
    amplitude = 0.7079
    sigma = 1e-3
    record = spectrum.tone(amplitude, length=length, settling=0) + sigma * rng.standard_normal(length)
    in_band = sigma**2 * spectrum.BAND / (spectrum.SAMPLE_RATE / 2)
    expected = 10 * np.log10(amplitude**2 / 2 / in_band)
    sndr, _ = spectrum.sndr_sfdr(record)
    assert sndr == pytest.approx(expected, abs=0.6)
    half, _ = spectrum.sndr_sfdr(record / 2 + sigma / 2 * rng.standard_normal(length))
    assert half == pytest.approx(expected - 10 * np.log10(2), abs=0.6)


def test_sfdr_reads_a_planted_harmonic():
    length = 2**16
    n = np.arange(length)
    tone = spectrum.tone(0.7, length=length, settling=0)
    rng = np.random.default_rng(8)
    floor = 1e-6 * rng.standard_normal(length)
    third = 0.7e-4 * np.sin(2 * np.pi * 3 * spectrum.PERIODS * n / length)
    second = 0.7e-4 * 10 ** (-6 / 20) * np.sin(2 * np.pi * 2 * spectrum.PERIODS * n / length)
    _, sfdr = spectrum.sndr_sfdr(tone + third + second + floor)
    assert sfdr == pytest.approx(80.0, abs=0.3)
    _, sfdr = spectrum.sndr_sfdr(tone + 10 ** (-6 / 20) * third + second / 10 ** (-6 / 20) + floor)
    assert sfdr == pytest.approx(80.0, abs=0.3)


def test_spectrum_refuses_bad_records():
    with pytest.raises(ValueError):
        spectrum.sndr_sfdr(np.full(4096, np.nan))
    with pytest.raises(ValueError):
        spectrum.sndr_sfdr(np.zeros(100))
    with pytest.raises(ValueError):
        spectrum.sndr_sfdr(spectrum.tone(0.5, length=4096, settling=0), periods=200)


def test_dynamic_range_extrapolates_the_low_levels():
    levels = np.array([-80, -60, -40, -20, -3])
    sndr = levels + 85.0
    sndr[-1] = 75.0
    assert spectrum.dynamic_range(levels, sndr) == pytest.approx(85.0)
    with pytest.raises(ValueError):
        spectrum.dynamic_range([-3, -1], [70, 71])


def test_noise_sequence_white_variance():
    print("white density s0 sampled at rate r has variance s0 r / 2")
    freq = np.geomspace(1, 1e6, 61)
    density = np.full_like(freq, 1e-14)
    rng = np.random.default_rng(9)
    x = noise.sequence(freq, density, 2e6, 2**16, rng)
    assert np.var(x) == pytest.approx(1e-14 * 1e6, rel=0.03)


def test_noise_above_nyquist_folds_in():
    freq = np.geomspace(1, 1e8, 81)
    density = np.full_like(freq, 1e-16)
    rng = np.random.default_rng(10)
    x = noise.sequence(freq, density, 1e6, 2**16, rng)
    assert np.var(x) == pytest.approx(1e-16 * 1e8, rel=0.05)


def test_noise_refuses_a_negative_density():
    with pytest.raises(ValueError):
        noise.sequence([1, 10, 100, 1000], [1e-16, -1e-16, 1e-16, 1e-16], 1e6, 1024, np.random.default_rng(0))


def test_pulse_order_sets_the_dac_linearity(monkeypatch):
    print("60 dB OTA1: palindromic orders against majority-first blocks")
    u = spectrum.tone(0.7079, length=2**14, periods=25)[None, :]
    circuit = ideal(ota1=loop.Amplifier.linear(1000))
    _, palindromic = spectrum.sndr_sfdr(loop.levels(loop.simulate(circuit, u)[0, spectrum.SETTLING:]), periods=25)
    blocks = np.array([[1] * k + [-1] * (7 - k) if k >= 4 else [-1] * (7 - k) + [1] * k for k in range(8)])
    monkeypatch.setattr(loop, "SIGNS", blocks)
    _, block = spectrum.sndr_sfdr(loop.levels(loop.simulate(circuit, u)[0, spectrum.SETTLING:]), periods=25)
    assert palindromic > 95
    assert 74 < block < 81


def test_bench_with_a_short_record(tmp_path, monkeypatch, capsys):
    print("the tone follows the record length")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    cells = tmp_path / "cells.spice"
    ip = Path(__file__).resolve().parent.parent / "ip"
    cells.write_text("".join(f".include {ip / name}\n" for name in ("switches.spice", "ota1.spice", "ota2.spice", "int1.spice", "int2.spice", "sar.spice")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(mim, "capacitance", lambda header, sizes, folder: {s: UNIT for s in sizes})
    bench.main(["--blocks", str(CASES / "model_blocks.json"), "--length", "4096"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["sndr_db"]) > 75
