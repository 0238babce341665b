import math
from pathlib import Path

import numpy as np
import pytest

from meas import loopgain, wrdata


def two_pole(frequency, gain, first_pole, second_pole):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * second_pole)))


def exact_margin(gain, first_pole, second_pole):
    # solve |T| = 1 by bisection on a log scale, then read the phase there
    low, high = math.log(first_pole), math.log(gain * first_pole * 10)
    for _ in range(200):
        middle = (low + high) / 2
        if abs(two_pole(math.exp(middle), gain, first_pole, second_pole)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.exp(low)
    phase = math.degrees(math.atan(crossover / first_pole) + math.atan(crossover / second_pole))
    return crossover, 180 - phase


def write_loop(path, frequency, ratio):
    rows = [f" {f:.10e} {t.real:.10e} {t.imag:.10e}" for f, t in zip(frequency, ratio)]
    path.write_text(" frequency t t\n" + "\n".join(rows) + "\n")


FREQUENCY = np.logspace(3, 9, 241)


def test_two_pole_loop_reads_its_margin():
    print("two-pole loop, crossover near 14 MHz")
    ratio = two_pole(FREQUENCY, 1000, 14e3, 30e6)
    crossover, phase_margin = loopgain.margin(FREQUENCY, ratio)
    expected_crossover, expected_margin = exact_margin(1000, 14e3, 30e6)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert phase_margin == pytest.approx(expected_margin, abs=0.2)
    assert 60 < phase_margin < 70


def test_third_pole_lowers_the_margin():
    print("three poles, margin below 40 deg")
    ratio = two_pole(FREQUENCY, 1000, 14e3, 30e6) / (1 + 2j * math.pi * FREQUENCY / (2 * math.pi * 20e6))
    _, phase_margin = loopgain.margin(FREQUENCY, ratio)
    assert phase_margin < 40


def test_inverted_loop_fails():
    print("a return ratio of the wrong sign must fail")
    ratio = -two_pole(FREQUENCY, 1000, 14e3, 30e6)
    with pytest.raises(wrdata.BadTable):
        loopgain.margin(FREQUENCY, ratio)


def test_loop_that_never_crosses_fails():
    print("a loop above unity everywhere must fail")
    ratio = two_pole(FREQUENCY, 1e9, 14e3, 30e9)
    with pytest.raises(wrdata.BadTable):
        loopgain.margin(FREQUENCY, ratio)


@pytest.mark.parametrize("first, second", [(30e6, 60e6), (60e6, 30e6)])
def test_lower_margin_of_the_two_is_reported(tmp_path, capsys, first, second):
    print(f"second poles {first:g} and {second:g} Hz")
    write_loop(tmp_path / "loop_p1.txt", FREQUENCY, two_pole(FREQUENCY, 1000, 14e3, first))
    write_loop(tmp_path / "loop_p2.txt", FREQUENCY, two_pole(FREQUENCY, 1000, 14e3, second))
    loopgain.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    lower = exact_margin(1000, 14e3, min(first, second))[1]
    assert float(printed["pm_deg"]) == pytest.approx(lower, abs=0.2)
    assert float(printed["pm_p1_deg"]) == pytest.approx(exact_margin(1000, 14e3, first)[1], abs=0.2)
    assert float(printed["ugf_p2_mhz"]) == pytest.approx(exact_margin(1000, 14e3, second)[0] / 1e6, rel=0.01)


def test_missing_table_fails(tmp_path):
    print("only one configuration written")
    write_loop(tmp_path / "loop_p1.txt", FREQUENCY, two_pole(FREQUENCY, 1000, 14e3, 30e6))
    with pytest.raises(wrdata.BadTable):
        loopgain.main(tmp_path)


def test_garbled_table_fails():
    print("a table with a real vector in place of T")
    with pytest.raises(wrdata.BadTable):
        loopgain.read_loop(Path(__file__).parent / "cases" / "loop_real.txt")


CASES = Path(__file__).parent / "cases"


def test_margins_take_the_amplifier_analog_devices():
    print("margins of the tail, pair and driver; the switch and the load outside are left out")
    margins = loopgain.saturation_margins(loopgain.read_devices(CASES / "op_devices.txt"))
    names = sorted(name for name, _, _ in margins)
    assert names == ["m.xota.xdrivep.msky1", "m.xota.xinp.msky130_", "m.xota.xtail.msky130"]
    assert min(extra for _, extra, _ in margins) == pytest.approx(0.22)


def test_worst_margin_in_either_order(tmp_path):
    print("the least margin wins wherever its device stands in the table")
    lines = (CASES / "op_devices.txt").read_text().splitlines()
    first, second = "\n".join(lines[:7]) + "\n", "\n".join(lines[8:]) + "\n"
    for order, text in (("as written", first + "\n" + second), ("reversed", second + "\n" + first)):
        path = tmp_path / "op_devices.txt"
        path.write_text(text)
        margins = loopgain.saturation_margins(loopgain.read_devices(path))
        worst = min(margins, key=lambda margin: margin[1])
        print(order, worst[0])
        assert worst[0] == "m.xota.xtail.msky130"


def test_a_missing_parameter_fails(tmp_path):
    print("a table without vdsat must fail")
    path = tmp_path / "op_devices.txt"
    path.write_text("\n".join(line for line in (CASES / "op_devices.txt").read_text().splitlines()
                              if "vdsat" not in line) + "\n")
    with pytest.raises(wrdata.BadTable):
        loopgain.read_devices(path)


def test_a_garbled_value_fails(tmp_path):
    print("a value that is no number must fail")
    path = tmp_path / "op_devices.txt"
    path.write_text((CASES / "op_devices.txt").read_text().replace("-0.612000", "-0.61x"))
    with pytest.raises(wrdata.BadTable):
        loopgain.read_devices(path)


def test_no_amplifier_device_fails(tmp_path):
    print("a table with no device under the amplifier must fail")
    path = tmp_path / "op_devices.txt"
    path.write_text((CASES / "op_devices.txt").read_text().replace("m.xota.", "m.xother."))
    with pytest.raises(wrdata.BadTable):
        loopgain.saturation_margins(loopgain.read_devices(path))
    with pytest.raises(wrdata.BadTable):
        loopgain.read_devices(tmp_path / "absent.txt")
