import math
from pathlib import Path

import numpy as np
import pytest

from meas import wrdata
from model import blocks

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_transfer_gives_its_gain():
    print("transfer of gain 1000 that softens with the output, with a servo's wind-up past its reach")
    transfer = blocks.read_transfer(CASES / "blocks_down.txt", CASES / "blocks_up.txt")
    assert blocks.gain(transfer) == pytest.approx(1000, rel=0.01)
    assert np.all(np.diff(transfer["vout"]) > 0)
    assert transfer["vout"][0] == pytest.approx(-1.51523, abs=1e-5)
    assert transfer["vout"][-1] == pytest.approx(1.51523, abs=1e-5)
    assert np.interp(1.0, transfer["vout"], transfer["vin"]) == pytest.approx(1.3e-3, rel=0.01)
    assert np.interp(-1.0, transfer["vout"], transfer["vin"]) == pytest.approx(-1.3e-3, rel=0.01)


def test_transfer_short_of_its_reach_fails():
    print("the same tables held to 1.6 V")
    with pytest.raises(wrdata.BadTable, match="reaches"):
        blocks.read_transfer(CASES / "blocks_down.txt", CASES / "blocks_up.txt", reach=1.6)


def test_transfer_of_the_wrong_sign_fails(tmp_path):
    print("an input that falls as the output rises")
    text = (CASES / "blocks_up.txt").read_text().splitlines()
    rows = [text[0]]
    for line in text[1:]:
        time, vout, vin, outcm = line.split()
        rows.append(f" {time} {vout} {-float(vin):.10e} {outcm}")
    (tmp_path / "up.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(wrdata.BadTable, match="does not rise"):
        blocks.read_transfer(CASES / "blocks_down.txt", tmp_path / "up.txt")


def test_transfer_with_a_drifting_common_mode_fails(tmp_path):
    print("the up table with its common mode 20 mV low at 0.5 V")
    text = (CASES / "blocks_up.txt").read_text().splitlines()
    rows = [text[0]]
    for line in text[1:]:
        time, vout, vin, outcm = line.split()
        rows.append(f" {time} {vout} {vin} {float(outcm) - 0.04 * float(vout):.10e}")
    (tmp_path / "up.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(wrdata.BadTable, match="common mode"):
        blocks.read_transfer(CASES / "blocks_down.txt", tmp_path / "up.txt")


def test_missing_transfer_fails(tmp_path):
    print("no table for the ramp up")
    with pytest.raises(wrdata.BadTable, match="no such table"):
        blocks.read_transfer(CASES / "blocks_down.txt", tmp_path / "up.txt")


def test_gain_without_points_near_zero_fails():
    print("a transfer that skips zero")
    transfer = {"vout": np.array([-1.0, -0.5, 0.5, 1.0]), "vin": np.array([-2e-3, -1e-3, 1e-3, 2e-3])}
    with pytest.raises(wrdata.BadTable):
        blocks.gain(transfer)


def test_noise_integral_is_known():
    print("20 nV/rtHz white with a 10 kHz flicker corner, over 1 Hz to 5 kHz")
    noise = blocks.read_noise(CASES / "blocks_noise.txt")
    expected = 20e-9 * math.sqrt(4999 + 1e4 * math.log(5000))
    assert blocks.band_rms(noise["freq"], noise["input_density"]) == pytest.approx(expected, rel=0.01)
    assert noise["density"][0] == pytest.approx(0.98 * (20e-9) ** 2 * (1 + 1e4), rel=1e-6)
    assert blocks.band_rms(noise["freq"], noise["input_density"], 1e3, 1e5) == pytest.approx(
        20e-9 * math.sqrt(99e3 + 1e4 * math.log(100)), rel=0.01)


def test_noise_band_outside_the_table_fails():
    print("a band beyond the table's last frequency")
    noise = blocks.read_noise(CASES / "blocks_noise.txt")
    with pytest.raises(wrdata.BadTable, match="outside"):
        blocks.band_rms(noise["freq"], noise["density"], 1, 1e6)


def test_garbled_noise_table_fails():
    print("one value written as 2.1x-07")
    with pytest.raises(wrdata.BadTable):
        blocks.read_noise(CASES / "blocks_noise_garbled.txt")


def test_missing_noise_table_fails(tmp_path):
    print("no noise table")
    with pytest.raises(wrdata.BadTable, match="no such table"):
        blocks.read_noise(tmp_path / "ota1_noise.txt")


def test_prepare_drops_exactly_the_decks_own_cells(tmp_path):
    print("a deck with three includes of ip/, one of benches/ and one absolute")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = blocks.prepare(CASES / "blocks_deck.sp", header, netlist, {"side": -1})
    lines = text.splitlines()
    assert lines[0] == "WAVSTI deck for prepare"
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    assert not any("ip/bias" in line or "ip/ota1" in line or "ip/int1" in line for line in lines)
    assert f".include {ROOT / 'benches' / 'modulator.inc'}" in lines
    assert ".include /opt/models/corner.spice" in lines
    assert "* .include ../../ip/switches.spice stays a comment" in lines
    assert lines[-2:] == [".param side={-1}", ".end"]
    assert len(lines) == len((CASES / "blocks_deck.sp").read_text().splitlines()) - 3 + 2 + 1


def test_prepare_takes_the_settle_bench_as_it_is(tmp_path):
    print("benches/settle.sp, whose cells are included from ../ip")
    deck = ROOT / "benches" / "settle.sp"
    text = blocks.prepare(deck, tmp_path / "h.spice", tmp_path / "n.spice")
    own = deck.read_text().splitlines()
    kept = [line for line in own if not line.startswith(".include ../ip/")]
    assert len(own) - len(kept) == 4
    assert text.splitlines() == [own[0], f".include {tmp_path / 'h.spice'}", f".include {tmp_path / 'n.spice'}"] + kept[1:]


def test_capacitors_of_the_netlist():
    print("an extracted array read through its include, ahead of a later copy")
    network = blocks.capacitors(CASES / "blocks_cells.spice", "wavsti_int1_array", blocks.INT1_GROUPS)
    assert network["c_vgp_outp"] == "2*mim(8.3, 8.3)"
    assert network["c_vgn_outn"] == "1*mim(8.3, 8.3)"
    assert network["c_vgp_0"] == "1*mim(4, 4) + 2*mim(8.3, 8.3) + 1.2e-14"
    assert network["c_vgp_outn"] == "1.5e-15"
    assert network["c_outp_0"] == "3e-15"
    assert network["c_vgn_0"] == "0"
    assert len(network) == 10


def test_capacitors_of_the_schematic():
    print("integrator 1 from ip/int1.spice: CF 7, CS 7 and CD 1 units a side")
    network = blocks.capacitors(ROOT / "ip" / "int1.spice", "wavsti_int1_array", blocks.INT1_GROUPS)
    assert network["c_vgp_outp"] == network["c_vgn_outn"] == "7*mim(8.3, 8.3)"
    assert network["c_vgp_0"] == network["c_vgn_0"] == "8*mim(8.3, 8.3)"
    assert network["c_vgp_vgn"] == network["c_outp_0"] == "0"


def test_missing_cell_fails():
    print("a netlist without the cell")
    with pytest.raises(blocks.SimulationError, match="no subcircuit"):
        blocks.capacitors(CASES / "blocks_cells.spice", "wavsti_int2_net", blocks.INT2_GROUPS)


def test_spice_numbers():
    print("values with scale suffixes")
    assert blocks.spice_number("20f") == pytest.approx(20e-15)
    assert blocks.spice_number("3fF") == pytest.approx(3e-15)
    assert blocks.spice_number("2meg") == pytest.approx(2e6)
    assert blocks.spice_number("1.5e-14") == pytest.approx(1.5e-14)
    with pytest.raises(ValueError):
        blocks.spice_number("1.5q")


def test_failed_runs_are_found_in_the_log():
    print("logs of a stopped transient, an unknown vector and a clean run")
    assert blocks.log_failure("doAnalyses: TRAN:  Timestep too small; time = 3.5e-05\ntran simulation(s) aborted")
    assert blocks.log_failure("Error: no such vector vout")
    assert blocks.log_failure("Warning: singular matrix:  check node drive")
    clean = "Warning: redefinition of .subckt wavsti_boost, ignored\nNote: Starting dynamic gmin stepping\n" \
            "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\nNo. of Data Rows : 210"
    assert blocks.log_failure(clean) is None


def test_echoed_figures_are_read():
    print("figures that a deck echoes")
    found = blocks.log_figures("op_v1 = -1.18803E-11\nc_vgp_0 = 1.28787E-12\nNo. of Data Rows : 1\n")
    assert found == {"op_v1": pytest.approx(-1.18803e-11), "c_vgp_0": pytest.approx(1.28787e-12)}
