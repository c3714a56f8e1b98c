"""Sequencer flow figures"""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
KINDS = ("setup", "hold")
AGREEMENT_NS = 0.01


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FigureError(f"{path} holds no metrics table")
    return metrics


def number(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"metric {key} is missing or not a number: {value!r}")
    return value


def route_violations(route_metrics, drc_report):
    """Router DRC errors, or the violations listed in its report if more, plus antenna nets."""
    errors = number(route_metrics, "detailedroute__route__drc_errors")
    antenna_nets = number(route_metrics, "detailedroute__antenna__violating__nets")
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    return int(max(errors, listed) + antenna_nets)


def corner_slacks(text):
    """Slack by (corner, kind) from lines 'CORNER setup|hold VALUE'."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in KINDS:
            raise FigureError(f"garbled corner slack line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise FigureError(f"garbled corner slack line: {line!r}") from error
        if not math.isfinite(value):
            raise FigureError(f"corner slack is not a number: {line!r}")
        slacks[(fields[0], fields[1])] = value
    for corner in CORNERS:
        for kind in KINDS:
            if (corner, kind) not in slacks:
                raise FigureError(f"no {kind} slack for corner {corner}")
    return slacks


def worst_slack(slacks, kind):
    return min(slacks[(corner, kind)] for corner in CORNERS)


def figures(work):
    """Every printed figure of the run in the work folder, in print order."""
    work = Path(work)
    logs = work / "logs/sky130hd/sequencer/base"
    reports = work / "reports/sky130hd/sequencer/base"
    final = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")
    slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"))

    result = {
        "route_violations": route_violations(route, read_text(reports / "5_route_drc.rpt")),
        "setup_slack_ns": number(final, "finish__timing__setup__ws"),
        "hold_slack_ns": number(final, "finish__timing__hold__ws"),
    }

    # Check the final report against the corners
    for kind in KINDS:
        flow = result[f"{kind}_slack_ns"]
        corners = worst_slack(slacks, kind)
        if abs(flow - corners) > AGREEMENT_NS:
            raise FigureError(f"{kind} slack {flow} ns of the final report disagrees with {corners} ns over the corners")
        for corner in CORNERS:
            result[f"{kind}_slack_{corner}_ns"] = slacks[(corner, kind)]

    result["cell_count"] = int(number(final, "finish__design__instance__count__stdcell"))
    result["cell_area_um2"] = number(final, "finish__design__instance__area__stdcell")
    result["die_area_um2"] = number(final, "finish__design__die__area")
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
