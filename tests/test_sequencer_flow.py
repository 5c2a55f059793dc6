import json
import shutil
from pathlib import Path

import pytest

from bluewell.flow_reports import FlowReportError, corner_slacks, figures, route_violations, worst_slacks

CASES = Path(__file__).resolve().parent / "cases" / "sequencer_flow"
RUN = CASES / "run"


def test_run_figures():
    values = figures(RUN, RUN)
    assert values["route_violations"] == 3
    assert values["setup_slack_ns"] == pytest.approx(0.8123)
    assert values["hold_slack_ns"] == pytest.approx(-0.0385)


def test_worse_corner_is_taken_either_way():
    # Setup is worst at fast and hold at slow here, against the run case.
    setup, hold = worst_slacks(CASES / "corner_slack_crossed.rpt")
    assert setup == pytest.approx(0.9051)
    assert hold == pytest.approx(-0.0112)


def test_corner_slacks_keep_setup_and_hold_apart():
    slacks = corner_slacks(RUN / "6_corner_slack.rpt")
    assert slacks["slow"] == pytest.approx({"max": 0.8123, "min": 0.2417})
    assert slacks["fast"] == pytest.approx({"max": 1.9376, "min": -0.0385})


def test_violations_are_counted():
    assert route_violations(RUN / "5_route_drc.rpt") == 3


def test_empty_drc_report_is_clean():
    assert route_violations(CASES / "drc_clean.rpt") == 0


# FAILURES
def test_missing_report_raises(tmp_path):
    with pytest.raises(FlowReportError, match="no such report"):
        route_violations(tmp_path / "5_route_drc.rpt")
    with pytest.raises(FlowReportError, match="no such report"):
        corner_slacks(tmp_path / "6_corner_slack.rpt")


def test_garbled_drc_report_raises():
    with pytest.raises(FlowReportError, match="not a DRC report line"):
        route_violations(CASES / "drc_garbled.rpt")


def test_garbled_slack_raises():
    with pytest.raises(FlowReportError, match="not a number"):
        corner_slacks(CASES / "corner_slack_garbled.rpt")


def test_missing_corner_raises():
    with pytest.raises(FlowReportError, match="corner fast"):
        corner_slacks(CASES / "corner_slack_slow_only.rpt")


def test_unconstrained_corner_raises():
    with pytest.raises(FlowReportError, match="no constrained min path"):
        corner_slacks(CASES / "corner_slack_unconstrained.rpt")


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "5_2_route.json", "6_corner_slack.rpt", "6_report.json"])
def test_run_without_a_report_raises(tmp_path, name):
    shutil.copytree(RUN, tmp_path, dirs_exist_ok=True)
    (tmp_path / name).unlink()
    with pytest.raises(FlowReportError, match="no such report"):
        figures(tmp_path, tmp_path)


@pytest.mark.parametrize("name, key, value, message", [
    ("5_2_route.json", "detailedroute__route__drc_errors", 0, "lists 3 violations"),
    ("6_report.json", "finish__timing__hold__ws", 0.03851, "worst hold slack"),
    ("6_report.json", "finish__timing__setup__ws", "n/a", "not a number"),
])
def test_reports_that_disagree_raise(tmp_path, name, key, value, message):
    shutil.copytree(RUN, tmp_path, dirs_exist_ok=True)
    metrics = json.loads((tmp_path / name).read_text())
    metrics[key] = value
    (tmp_path / name).write_text(json.dumps(metrics))
    with pytest.raises(FlowReportError, match=message):
        figures(tmp_path, tmp_path)
