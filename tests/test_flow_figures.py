"""Known-answer tests of the sequencer flow figures."""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_figures as figures  # noqa: E402

FINAL = {
    "finish__timing__setup__ws": 7996.78,
    "finish__timing__hold__ws": 0.101,
    "finish__design__instance__count__stdcell": 161,
    "finish__design__instance__area__stdcell": 1420.11,
    "finish__design__die__area": 3942.58,
}
ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
CORNERS = "slow setup 7996.78\nslow hold 0.901\nfast setup 7998.86\nfast hold 0.101\n"
VIOLATION = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


def write_run(folder, final=None, route=None, corners=CORNERS, drc=""):
    """Lay out a flow work folder as the stock flow writes it."""
    logs = folder / "logs/sky130hd/sequencer/base"
    reports = folder / "reports/sky130hd/sequencer/base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if final is not None:
        (logs / "6_report.json").write_text(json.dumps(final))
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if corners is not None:
        (reports / "6_corner_slack.rpt").write_text(corners)
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    return folder


def test_clean_run_gives_the_final_report_figures(tmp_path):
    result = figures.figures(write_run(tmp_path, FINAL, ROUTE))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(7996.78)
    assert result["hold_slack_ns"] == pytest.approx(0.101)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.901)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.101)
    assert result["cell_count"] == 161


def test_negative_slack_keeps_its_sign(tmp_path):
    final = dict(FINAL, **{"finish__timing__hold__ws": -0.2})
    corners = CORNERS.replace("fast hold 0.101", "fast hold -0.2")
    result = figures.figures(write_run(tmp_path, final, ROUTE, corners=corners))
    assert result["hold_slack_ns"] == pytest.approx(-0.2)


def test_violations_add_router_errors_and_antenna_nets():
    route = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert figures.route_violations(route, VIOLATION * 3) == 5


def test_listed_violations_count_when_the_metric_has_fewer():
    assert figures.route_violations(ROUTE, VIOLATION * 4) == 4


@pytest.mark.parametrize("slow, fast, worst", [(0.9, 0.1, 0.1), (0.1, 0.9, 0.1), (-0.3, 0.2, -0.3)])
def test_worst_slack_is_the_lower_corner_in_either_order(slow, fast, worst):
    text = f"slow setup 5\nslow hold {slow}\nfast setup 6\nfast hold {fast}\n"
    assert figures.worst_slack(figures.corner_slacks(text), "hold") == pytest.approx(worst)
    assert figures.worst_slack(figures.corner_slacks(text), "setup") == pytest.approx(5)


def test_final_report_that_disagrees_with_the_corners_fails(tmp_path):
    final = dict(FINAL, **{"finish__timing__hold__ws": 0.202})
    with pytest.raises(figures.FigureError, match="disagrees"):
        figures.figures(write_run(tmp_path, final, ROUTE))


@pytest.mark.parametrize("missing", ["final", "route", "corners", "drc"])
def test_missing_report_fails(tmp_path, missing):
    arguments = {"final": FINAL, "route": ROUTE, "corners": CORNERS, "drc": ""}
    arguments[missing] = None
    with pytest.raises(figures.FigureError):
        figures.figures(write_run(tmp_path, **arguments))


@pytest.mark.parametrize("value", ["N/A", None, float("nan"), True])
def test_unparsed_metric_fails(tmp_path, value):
    final = dict(FINAL, **{"finish__timing__setup__ws": value})
    with pytest.raises(figures.FigureError):
        figures.figures(write_run(tmp_path, final, ROUTE))


def test_garbled_metrics_file_fails(tmp_path):
    folder = write_run(tmp_path, FINAL, ROUTE)
    (folder / "logs/sky130hd/sequencer/base/6_report.json").write_text("{ not json")
    with pytest.raises(figures.FigureError, match="not JSON"):
        figures.figures(folder)


@pytest.mark.parametrize("text", [
    "slow setup 5\nslow hold x\nfast setup 6\nfast hold 1\n",
    "slow setup 5\nslow hold 1\nfast setup 6\n",
    "slow setup 5 ns\nslow hold 1\nfast setup 6\nfast hold 1\n",
    "slow setup 5\nslow hold nan\nfast setup 6\nfast hold 1\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(figures.FigureError):
        figures.corner_slacks(text)


def test_main_exits_non_zero_on_a_missing_run(tmp_path, capsys):
    assert figures.main(["figures.py", str(tmp_path / "nothing")]) == 1
    assert "cannot read" in capsys.readouterr().err
