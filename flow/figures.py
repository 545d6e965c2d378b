"""Prints the figures of a finished OpenROAD flow run of sar_logic.

Usage: figures.py WORK_HOME
"""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
RUN_FOLDER = Path("sky130hd") / "sar_logic" / "base"

# OpenSTA reports an unconstrained design as a slack of about 1e30
LARGEST_SLACK_NS = 1.0e6


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


def corner_slacks(text):
    """Worst setup and hold slack of each corner, in ns."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst_slack "):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in CORNERS or fields[2] not in CHECKS:
            raise FlowError(f"corner report: unreadable line {line!r}")
        key = (fields[1], fields[2])
        if key in slacks:
            raise FlowError(f"corner report: {fields[1]} {fields[2]} given twice")
        value = number(fields[3], "corner report")
        if abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"corner report: {fields[1]} {fields[2]} has no constrained path")
        slacks[key] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"corner report: no {check} slack for corner {corner}")
    return slacks


def route_violations(route_log, drc_report):
    """Violations left by the detailed router's last iteration.

    The count in the log must agree with the entries of its DRC report.
    """
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", route_log, re.M)
    if not counts:
        raise FlowError("route log: no violation count")
    last_count = route_log.rfind("[INFO DRT-0199]")
    if "[INFO DRT-0198] Complete detail routing." not in route_log[last_count:]:
        raise FlowError("route log: detailed routing did not complete")
    violations = int(counts[-1])
    entries = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if entries != violations:
        raise FlowError(f"route: the log counts {violations} violations and the DRC report lists {entries}")
    return violations


def power_uw(finish_report):
    """Total power of each corner from the final report_power, in uW."""
    start = finish_report.find("finish report_power")
    if start < 0:
        raise FlowError("final report: no report_power section")
    powers = {}
    corner = None
    for line in finish_report[start:].splitlines()[1:]:
        if line.startswith("=" * 10) and powers:
            break
        fields = line.split()
        if line.startswith("Corner:") and len(fields) == 2:
            corner = fields[1]
        elif fields and fields[0] == "Total" and corner is not None:
            if len(fields) < 5:
                raise FlowError(f"final report: unreadable power line {line!r}")
            if corner in powers:
                raise FlowError(f"final report: power of corner {corner} given twice")
            powers[corner] = number(fields[4], "final report power") * 1e6
            corner = None
    for corner in CORNERS:
        if corner not in powers:
            raise FlowError(f"final report: no power for corner {corner}")
    return powers


def design_figures(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics: {error}") from None
    names = {
        "logic_area_um2": "finish__design__core__area",
        "cell_area_um2": "finish__design__instance__area__stdcell",
        "cell_count": "finish__design__instance__count__stdcell",
    }
    values = {}
    for figure, key in names.items():
        if key not in metrics:
            raise FlowError(f"final metrics: no {key}")
        values[figure] = number(str(metrics[key]), f"final metrics {key}")
    return values


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    work = Path(argv[1])
    reports = work / "reports" / RUN_FOLDER
    logs = work / "logs" / RUN_FOLDER
    try:
        slacks = corner_slacks(read_text(reports / "6_finish_corners.rpt"))
        violations = route_violations(read_text(logs / "5_2_route.log"),
                                      read_text(reports / "5_route_drc.rpt"))
        powers = power_uw(read_text(reports / "6_finish.rpt"))
        design = design_figures(read_text(logs / "6_report.json"))
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    print(f"route_violations = {violations}")

    # OpenSTA's default activity: the clock toggles every half period at
    # 16 MHz, and each input in 10 % of the cycles, propagated through the
    # logic. The higher of the two corners is printed.
    print(f"flow_power_uw = {max(powers.values()):.2f}")
    for corner in CORNERS:
        print(f"flow_power_{corner}_uw = {powers[corner]:.2f}")

    print(f"logic_area_um2 = {design['logic_area_um2']:.1f}")
    print(f"cell_area_um2 = {design['cell_area_um2']:.1f}")
    print(f"cell_count = {design['cell_count']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
