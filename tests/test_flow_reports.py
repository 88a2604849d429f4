"""Figures of the logic's flow run (antclk/flow_reports.py) from hand-written report excerpts."""

import shutil
from pathlib import Path

import pytest

from antclk import flow_reports
from antclk.flow_reports import ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def run_folder(tmp_path, slack="slack_slow_worse.rpt", final="final_slow_worse.json",
               drc="route_drc.rpt", route="route_two.json", finish="finish.rpt"):
    """A flow run folder laid out as the stock flow leaves it, from the case files named."""
    logs = tmp_path / "logs" / flow_reports.DESIGN
    reports = tmp_path / "reports" / flow_reports.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for case, target in ((slack, reports / "6_corner_slack.rpt"),
                         (final, logs / "6_report.json"),
                         (drc, reports / "5_route_drc.rpt"),
                         (route, logs / "5_2_route.json"),
                         (finish, reports / "6_finish.rpt")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return tmp_path


def test_known_figures(tmp_path):
    figures = flow_reports.figures(run_folder(tmp_path))
    assert figures["route_violations"] == 2
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.25)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.5)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.12)
    assert figures["area_um2"] == pytest.approx(10250.5)
    assert figures["std_cells"] == 1200
    assert figures["power_slow_mw"] == pytest.approx(0.96)
    assert figures["power_fast_mw"] == pytest.approx(1.44)


def test_worst_slow_corner(tmp_path):
    figures = flow_reports.figures(run_folder(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.04)


def test_worst_fast_corner(tmp_path):
    figures = flow_reports.figures(run_folder(tmp_path, slack="slack_fast_worse.rpt",
                                              final="final_fast_worse.json"))
    assert figures["setup_slack_ns"] == pytest.approx(0.75)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)


def test_clean_route(tmp_path):
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    assert flow_reports.route_violations(empty, CASES / "route_clean.json") == 0


@pytest.mark.parametrize("missing", ["slack", "final", "drc", "route", "finish"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(ReportError):
        flow_reports.figures(run_folder(tmp_path, **{missing: None}))


@pytest.mark.parametrize("garbled", [
    {"slack": "slack_garbled.rpt"},
    {"slack": "slack_one_corner.rpt"},
    {"final": "final_truncated.json"},
    {"drc": "route_drc_garbled.rpt"},
    {"finish": "slack_slow_worse.rpt"},
])
def test_garbled_report_fails(tmp_path, garbled):
    with pytest.raises(ReportError):
        flow_reports.figures(run_folder(tmp_path, **garbled))


def test_reports_that_disagree_fail(tmp_path):
    # the router's count against its report, and the final worst slack against the corners'
    with pytest.raises(ReportError):
        flow_reports.figures(run_folder(tmp_path, route="route_clean.json"))
    with pytest.raises(ReportError):
        flow_reports.figures(run_folder(tmp_path / "other", final="final_fast_worse.json"))
