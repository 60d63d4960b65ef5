import os
import subprocess
import sys

import pytest

from conftest import REPO
import flow_report

CASES = os.path.join(REPO, "tests", "cases", "flow")
TOOL = os.path.join(REPO, "tools", "flow_report.py")
ROUTED = os.path.join(CASES, "routed")


def case(*parts):
    return os.path.join(CASES, *parts)


def routed(name):
    return os.path.join(ROUTED, name)


def run(corner_report, final_metrics, route_metrics, drc_report):
    return subprocess.run([sys.executable, TOOL, corner_report, final_metrics, route_metrics, drc_report],
                          capture_output=True, text=True)


def test_routed_block():
    result = run(routed("6_corner_slack.rpt"), routed("6_report.json"), routed("5_2_route.json"),
                 routed("5_route_drc.rpt"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "setup_slack_ns = 49.2820" in lines
    assert "hold_slack_ns = 0.1262" in lines
    assert "route_violations = 0" in lines


@pytest.mark.parametrize("folder, setup, hold", [
    ("slow_worst", 12.5, 0.4),
    ("fast_worst", 8.25, 0.05),
])
def test_worst_corner_in_either_order(folder, setup, hold):
    slacks, worst, _ = flow_report.figures(case(folder, "6_corner_slack.rpt"), case(folder, "6_report.json"),
                                           routed("5_2_route.json"), routed("5_route_drc.rpt"))
    assert worst == {"setup": setup, "hold": hold}
    assert len(slacks) == 4


def test_violations_are_counted():
    _, _, violations = flow_report.figures(routed("6_corner_slack.rpt"), routed("6_report.json"),
                                           case("violations", "5_2_route.json"), case("violations", "5_route_drc.rpt"))
    assert violations == 43


@pytest.mark.parametrize("corner_report, final_metrics, route_metrics, drc_report", [
    ("missing.rpt", routed("6_report.json"), routed("5_2_route.json"), routed("5_route_drc.rpt")),
    (case("garbled_slack.rpt"), routed("6_report.json"), routed("5_2_route.json"), routed("5_route_drc.rpt")),
    (case("one_corner_slack.rpt"), routed("6_report.json"), routed("5_2_route.json"), routed("5_route_drc.rpt")),
    (routed("6_corner_slack.rpt"), case("truncated_report.json"), routed("5_2_route.json"), routed("5_route_drc.rpt")),
    (routed("6_corner_slack.rpt"), case("slow_worst", "6_report.json"), routed("5_2_route.json"),
     routed("5_route_drc.rpt")),
    (routed("6_corner_slack.rpt"), routed("6_report.json"), routed("5_2_route.json"), case("garbled_drc.rpt")),
    (routed("6_corner_slack.rpt"), routed("6_report.json"), routed("5_2_route.json"),
     case("violations", "5_route_drc.rpt")),
    (routed("6_corner_slack.rpt"), routed("6_report.json"), routed("6_report.json"), routed("5_route_drc.rpt")),
    (routed("6_corner_slack.rpt"), routed("6_report.json"), routed("5_2_route.json"), "missing.rpt"),
], ids=["missing slack", "garbled slack", "one corner", "truncated metrics", "disagreeing metrics",
        "garbled drc", "drc against count", "no route count", "missing drc"])
def test_bad_input_fails(corner_report, final_metrics, route_metrics, drc_report):
    result = run(corner_report, final_metrics, route_metrics, drc_report)
    assert result.returncode == 1
    assert "_ns =" not in result.stdout
    assert "route_violations" not in result.stdout
    assert result.stderr.startswith("flow_report: ")
