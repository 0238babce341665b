import pytest

from meas import logic_power

ROUTED = "tests/cases/logic_power.log"

REPORT = """Annotated {annotated} pin activities.
vcd         {annotated:>5}
unannotated {default:>5}
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           {internal:e} 0.000000e+00 0.000000e+00 {internal:e} 50.0%
Combinational        0.000000e+00 {switching:e} {leakage:e} {combinational:e} 50.0%
------------------------------------------------------------------------
Total                {internal:e} {switching:e} {leakage:e} {total:e} 100.0%
"""


def write(tmp_path, annotated=300, default=0, internal=1.2e-3, switching=0.5e-3, leakage=0.1e-3):
    path = tmp_path / "power.log"
    path.write_text(REPORT.format(annotated=annotated, default=default, internal=internal,
                                  switching=switching, leakage=leakage,
                                  combinational=switching + leakage,
                                  total=internal + switching + leakage))
    return path


def test_routed_report(capsys):
    power, current = logic_power.measure(ROUTED, 1.8)
    assert power == pytest.approx(1.776901e-05, rel=1e-6)
    assert current == pytest.approx(1.776901e-05 / 1.8, rel=1e-6)
    printed = capsys.readouterr().out
    assert "logic_pins_annotated = 374" in printed
    assert "logic_pins_default = 0" in printed
    assert "logic_power_mw = 0.017769" in printed
    assert "logic_idd_ma = 0.00987167" in printed


def test_current_is_power_over_supply(tmp_path):
    print("1.8 mW at 1.8 V and at 0.9 V")
    path = write(tmp_path)
    assert logic_power.measure(path, 1.8) == pytest.approx((1.8e-3, 1.0e-3))
    assert logic_power.measure(path, 0.9) == pytest.approx((1.8e-3, 2.0e-3))


def test_total_is_taken_not_a_component(tmp_path):
    path = write(tmp_path, internal=1e-6, switching=3e-6, leakage=5e-6)
    assert logic_power.measure(path, 1.8)[0] == pytest.approx(9e-6)


def test_pins_at_default_activity_fail(tmp_path):
    print("activity read by name from the RTL: ports only")
    with pytest.raises(logic_power.BadReport):
        logic_power.measure(write(tmp_path, annotated=18, default=356), 1.8)


def test_no_activity_read_fails(tmp_path):
    path = write(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith(("vcd", "Annotated"))))
    with pytest.raises(logic_power.BadReport):
        logic_power.measure(path, 1.8)


def test_missing_report_fails(tmp_path):
    assert logic_power.main(["--vdd", "1.8", str(tmp_path / "power.log")]) == 1


def test_report_without_total_fails(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text().split("Total  ")[0])
    with pytest.raises(logic_power.BadReport):
        logic_power.measure(path, 1.8)


def test_garbled_total_fails(tmp_path):
    path = write(tmp_path)
    for old, new in (("1.800000e-03", "nan"), ("1.800000e-03", "3.600000e-03"), ("Watts", "mW")):
        path.write_text(write(tmp_path).read_text().replace(old, new))
        with pytest.raises(logic_power.BadReport):
            logic_power.measure(path, 1.8)


def test_bad_supply_fails(tmp_path):
    with pytest.raises(logic_power.BadReport):
        logic_power.measure(write(tmp_path), 0.0)
