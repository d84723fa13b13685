#!/usr/bin/env python3
# ==============================================================================
# read_reports.py  Figures of the balance logic from the flow's reports
# ==============================================================================

import json
import pathlib
import re
import sys

PLATFORM = "ihp-sg13g2"
DESIGN = "balance_ctrl"
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^slack (setup|hold) (\w+) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
DERATE = re.compile(r"^derate (max|min) (\d+(?:\.\d*)?(?:[eE][-+]?\d+)?) \S+ \S+$")


class ReportError(Exception):
    pass


def load_metrics(path, keys):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    metrics = json.loads(path.read_text())
    values = {}
    for key in keys:
        if key not in metrics or not isinstance(metrics[key], (int, float)):
            raise ReportError(f"{path.name} has no number under {key}")
        values[key] = metrics[key]
    return values


def route_violations(logs, reports):
    metric = load_metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors"])
    count = int(metric["detailedroute__route__drc_errors"])

    # the router's own marker list must agree with its metric
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise ReportError(f"missing report {drc}")
    markers = sum(1 for line in drc.read_text().splitlines()
                  if line.strip().startswith("violation type:"))
    if markers != count:
        raise ReportError(f"{drc.name} lists {markers} violations, the route metric {count}")
    return count


def read_back(reports):
    path = reports / "read_back.txt"
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    slacks = {}
    derates = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        slack = SLACK.match(line.strip())
        derate = DERATE.match(line.strip())
        if slack:
            slacks[(slack.group(1), slack.group(2))] = float(slack.group(3))
        elif derate:
            derates[derate.group(1)] = float(derate.group(2))
        else:
            raise ReportError(f"{path.name}: unparsed line {line!r}")
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise ReportError(f"{path.name} has no {check} slack at {corner}")
    if set(derates) != {"max", "min"}:
        raise ReportError(f"{path.name} lacks a late or an early derate")
    return slacks, derates


def main():
    if len(sys.argv) != 2:
        print("usage: read_reports.py WORK_HOME", file=sys.stderr)
        return 2
    work = pathlib.Path(sys.argv[1])
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    try:
        violations = route_violations(logs, reports)
        slacks, derates = read_back(reports)
        final = load_metrics(logs / "6_report.json", ["finish__design__instance__count__stdcell",
                                                      "finish__design__instance__area__stdcell"])
    except (ReportError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    # The smaller of the late and early derates is the one the row can rely on.
    # It is printed unrounded, so a derate just short of the row cannot pass.
    derate_pct = min(derates["max"] - 1.0, 1.0 - derates["min"]) * 100.0

    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate_pct!r}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[('setup', corner)]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[('hold', corner)]:.4f}")
    print(f"cell_count = {int(final['finish__design__instance__count__stdcell'])}")
    print(f"area_um2 = {final['finish__design__instance__area__stdcell']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
