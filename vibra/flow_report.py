#==============================================================================
# flow_report.py  slack and routing figures of the sequencer flow
#==============================================================================

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}
DERATES = {"early": 0.95, "late": 1.05}

# OpenSTA gives a path-less check a slack of about 1e30.
LARGEST_SLACK_NS = 1e6

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


#------------------------------------------------------------------------------
# Paths
#------------------------------------------------------------------------------

def worst_slacks(text):
    """Worst setup and hold slack (ns) at each corner, from report_checks paths.

    Every path must name its type and corner and end in a slack whose sign
    agrees with MET or VIOLATED. Setup takes recovery along and hold removal,
    since OpenSTA files them under max and min.
    """
    worst = {}
    path_type = corner = None
    open_path = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Startpoint:"):
            if open_path is not None:
                raise ReportError(f"line {open_path}: path without a slack")
            open_path = number
            path_type = corner = None
        elif line.startswith("Path Type:"):
            path_type = line.split(":", 1)[1].strip()
            if path_type not in CHECKS:
                raise ReportError(f"line {number}: unknown path type {path_type!r}")
        elif line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
            if corner not in CORNERS:
                raise ReportError(f"line {number}: unknown corner {corner!r}")
        elif "slack" in line:
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"line {number}: unread slack line {line.strip()!r}")
            if path_type is None or corner is None:
                raise ReportError(f"line {number}: slack of a path with no type or corner")
            try:
                slack = float(match.group(1))
            except ValueError:
                raise ReportError(f"line {number}: slack {match.group(1)!r} is not a number") from None
            if not math.isfinite(slack) or abs(slack) >= LARGEST_SLACK_NS:
                raise ReportError(f"line {number}: slack {slack} belongs to no constrained path")
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"line {number}: slack {slack} marked {match.group(2)}")
            key = f"{CHECKS[path_type]}_slack_{corner}_ns"
            worst[key] = min(slack, worst.get(key, math.inf))
            path_type = corner = open_path = None

    if open_path is not None:
        raise ReportError(f"line {open_path}: path without a slack")
    wanted = [f"{check}_slack_{corner}_ns" for check in ("setup", "hold") for corner in CORNERS]
    missing = [key for key in wanted if key not in worst]
    if missing:
        raise ReportError("no path for " + ", ".join(missing))
    return {key: worst[key] for key in wanted}


#------------------------------------------------------------------------------
# Constraints
#------------------------------------------------------------------------------

def check_derates(sdc_text):
    """The SDC the flow timed with must derate cells and nets by 5 % each way."""
    for sense, factor in DERATES.items():
        covered = set()
        for line in sdc_text.splitlines():
            words = line.split()
            if words[:1] != ["set_timing_derate"] or f"-{sense}" not in words:
                continue
            try:
                value = float(words[-1])
            except ValueError:
                raise ReportError(f"unread derate line {line.strip()!r}") from None
            if abs(value - factor) > 1e-6:
                continue
            if "-cell_delay" in words:
                covered.add("cell")
            elif "-net_delay" in words:
                covered.add("net")
            elif "-cell_check" not in words:
                covered.update(("cell", "net"))
        if covered != {"cell", "net"}:
            raise ReportError(f"no {sense} derate of {factor} on cells and nets")


#------------------------------------------------------------------------------
# Metrics
#------------------------------------------------------------------------------

def metric(metrics, name):
    if name not in metrics:
        raise ReportError(f"metric {name} missing")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"metric {name} is {value!r}")
    return value


def route_violations(metrics):
    """Design rule violations left by the detailed router, plus nets that break the antenna rule."""
    total = 0
    for name in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metric(metrics, name)
        if value < 0 or value != int(value):
            raise ReportError(f"metric {name} is {value!r}")
        total += int(value)
    return total


def netlist_size(metrics):
    """Cells (fill excluded, taps included), their area and the core area in um^2."""
    return {
        "cells": int(metric(metrics, "finish__design__instance__count__stdcell")),
        "taps": int(metric(metrics, "finish__design__instance__count__class:tap_cell")),
        "area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
        "core_um2": metric(metrics, "finish__design__core__area"),
    }


def read_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None


#------------------------------------------------------------------------------
# Command
#------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m vibra.flow_report WORK_HOME PLATFORM/DESIGN/VARIANT", file=sys.stderr)
        return 2
    work, design = Path(argv[1]), argv[2]
    try:
        check_derates(read_text(work / "results" / design / "6_final.sdc"))
        slacks = worst_slacks(read_text(work / "reports" / design / "6_corner_paths.rpt"))
        violations = route_violations(read_metrics(work / "logs" / design / "5_2_route.json"))
        size = netlist_size(read_metrics(work / "logs" / design / "6_report.json"))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"routed netlist: {size['cells']} cells ({size['taps']} taps, fill excluded), "
          f"{size['area_um2']:.1f} um^2 of cells in a {size['core_um2']:.1f} um^2 core")
    for key, value in slacks.items():
        print(f"{key} = {value:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
