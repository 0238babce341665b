"""Supply power and current of the routed control logic"""

import argparse
import math
import re
import sys
from pathlib import Path


class BadReport(ValueError):
    """A power report that is missing, incomplete or not in OpenSTA's form."""


NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")


def count(lines, label, path):
    """The pin count after label in report_activity_annotation."""
    found = [line.split() for line in lines if line.split()[:1] == [label]]
    if len(found) != 1 or len(found[0]) != 2 or not found[0][1].isdigit():
        raise BadReport(f"{path}: no single '{label}' count of annotated pins")
    return int(found[0][1])


def read(path):
    """Annotated and default pins, and internal, switching, leakage and total power in W."""
    path = Path(path)
    if not path.is_file():
        raise BadReport(f"{path}: no such report")
    lines = [line for line in path.read_text().splitlines() if line.strip()]

    # Activity annotation
    annotated = count(lines, "vcd", path)
    default = count(lines, "unannotated", path)

    # Total row, in watts
    if not any("Power (Watts)" in line for line in lines):
        raise BadReport(f"{path}: the power report is not in watts")
    totals = [TOTAL.match(line) for line in lines if line.startswith("Total")]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise BadReport(f"{path}: no single Total row of report_power")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise BadReport(f"{path}: a power in the Total row is negative or not finite")
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=1e-4):
        raise BadReport(f"{path}: the Total row does not add up to {total:g} W")
    return {"annotated": annotated, "default": default, "internal": internal,
            "switching": switching, "leakage": leakage, "total": total}


def measure(path, vdd):
    """Print the logic's power and its mean supply current at vdd."""
    print(f"reading {path}", flush=True)
    if not (math.isfinite(vdd) and vdd > 0):
        raise BadReport(f"supply of {vdd} V")
    report = read(path)

    # Every pin from the VCD: one at default activity would run at the tool's
    # own rate, so the figure would not be that of the conversions.
    if report["annotated"] == 0 or report["default"] != 0:
        raise BadReport(f"{path}: {report['default']} pins at default activity, "
                        f"{report['annotated']} from the VCD")
    power = report["total"]
    current = power / vdd
    print(f"logic_pins_annotated = {report['annotated']}")
    print(f"logic_pins_default = {report['default']}")
    print(f"logic_power_mw = {power * 1e3:.6g}")
    print(f"logic_idd_ma = {current * 1e3:.6g}", flush=True)
    return power, current


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="OpenSTA log of report_activity_annotation and report_power")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the Liberty corner, V")
    args = parser.parse_args(argv)
    try:
        measure(args.report, args.vdd)
    except BadReport as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
