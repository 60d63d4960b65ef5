#!/usr/bin/env python3
"""Slack and route figures of the search logic's OpenROAD flow, for the flow bench."""

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# the per-corner report rounds to 0.1 ps, and the flow's own metric keeps full precision
AGREEMENT_NS = 0.001

SLACK_LINE = re.compile(r"(setup|hold) (\S+) (\S+)")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def corner_slacks(path):
    """{(check, corner): slack in ns} from the final stage's per-corner report."""
    found = {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}:{index}: unreadable line {line!r}")
        check, corner, value = match.groups()
        if (check, corner) in found:
            raise ReportError(f"{path}:{index}: {check} slack of corner {corner} given twice")
        found[check, corner] = number(value, f"{path}:{index}")
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return found


def metrics(path, keys):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})")
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a metrics object")
    values = {}
    for key in keys:
        if key not in data:
            raise ReportError(f"{path}: no {key}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: {key} is {value!r}, not a number")
        values[key] = number(str(value), f"{path}: {key}")
    return values


def drc_count(path):
    """Violations listed by the detailed router; each one opens with 'violation type:' and goes on indented."""
    count = 0
    for index, line in enumerate(read_text(path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise ReportError(f"{path}:{index}: unreadable line {line!r}")
    return count


def figures(corner_report, final_metrics, route_metrics, drc_report):
    slacks = corner_slacks(corner_report)
    worst = {check: min(slacks[check, corner] for corner in CORNERS) for check in CHECKS}

    # the flow's own worst slack over its corners must tell the same story
    final = metrics(final_metrics, ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    for check in CHECKS:
        flow_value = final[f"finish__timing__{check}__ws"]
        if abs(flow_value - worst[check]) > AGREEMENT_NS:
            raise ReportError(f"{check} slack {worst[check]:.4f} ns of {corner_report} differs from "
                              f"{flow_value:.4f} ns of {final_metrics}")

    listed = drc_count(drc_report)
    counted = metrics(route_metrics, ["detailedroute__route__drc_errors"])["detailedroute__route__drc_errors"]
    if counted != int(counted) or counted < 0:
        raise ReportError(f"{route_metrics}: violation count {counted} is not a count")
    if listed != counted:
        raise ReportError(f"{drc_report} lists {listed} violations and {route_metrics} counts {int(counted)}")

    return slacks, worst, listed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner_report", help="6_corner_slack.rpt")
    parser.add_argument("final_metrics", help="6_report.json")
    parser.add_argument("route_metrics", help="5_2_route.json")
    parser.add_argument("drc_report", help="5_route_drc.rpt")
    args = parser.parse_args()
    try:
        slacks, worst, violations = figures(args.corner_report, args.final_metrics, args.route_metrics, args.drc_report)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"corner {corner}: setup {slacks['setup', corner]:.4f} ns, hold {slacks['hold', corner]:.4f} ns")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
