# ---------------------------------------------------------------------------
# test_flow_reports.py    figures read from the stock flow's reports
# ---------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import flow_reports  # noqa: E402
from alnstrobe.flow_reports import FlowReportError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


# Corner slacks
def test_slacks_slow_first():
    slacks = flow_reports.corner_slacks(CASES / "slack_slow_first.rpt")
    assert slacks == {("slow", "setup"): -0.25, ("slow", "hold"): 0.031,
                      ("fast", "setup"): 1.8, ("fast", "hold"): -0.012}


def test_slacks_fast_first():
    slacks = flow_reports.corner_slacks(CASES / "slack_fast_first.rpt")
    assert slacks == {("slow", "setup"): 0.75, ("slow", "hold"): 0.12,
                      ("fast", "setup"): 2.5, ("fast", "hold"): 0.004}


@pytest.mark.parametrize("name", ["slack_no_fast_hold.rpt", "slack_garbled.rpt",
                                  "derate_5.sdc", "absent.rpt"])
def test_slacks_bad_report_fails(name):
    with pytest.raises(FlowReportError):
        flow_reports.corner_slacks(CASES / name)


# Derate
@pytest.mark.parametrize("name, percent", [("derate_5.sdc", 5.0),
                                           ("derate_3.sdc", 3.0),
                                           ("derate_2.sdc", 2.0)])
def test_derate_is_the_smaller_margin(name, percent):
    assert flow_reports.derate_pct(CASES / name) == pytest.approx(percent, abs=1e-9)


@pytest.mark.parametrize("name", ["derate_none.sdc", "derate_garbled.sdc",
                                  "derate_cells_only.sdc", "absent.sdc"])
def test_derate_bad_sdc_fails(name):
    with pytest.raises(FlowReportError):
        flow_reports.derate_pct(CASES / name)


# Routing violations
def test_route_violations_add_drc_and_antenna():
    assert flow_reports.route_violations(CASES / "route_four.json") == 4
    assert flow_reports.route_violations(CASES / "route_clean.json") == 0


@pytest.mark.parametrize("name", ["route_no_antenna.json", "route_garbled.json",
                                  "absent.json"])
def test_route_bad_metrics_fail(name):
    with pytest.raises(FlowReportError):
        flow_reports.route_violations(CASES / name)


# Minutes
def test_minutes_sum_every_stage():
    wall, cpu = flow_reports.flow_minutes(CASES / "logs_good")
    assert wall == pytest.approx((62.5 + 3600.0) / 60.0)
    assert cpu == pytest.approx((120.0 + 21480.0) / 60.0)


@pytest.mark.parametrize("name", ["logs_unfinished", "logs_garbled", "absent"])
def test_minutes_bad_logs_fail(name):
    with pytest.raises(FlowReportError):
        flow_reports.flow_minutes(CASES / name)


# Whole flow folder
def flow_folder(tmp_path, slack="slack_fast_first.rpt"):
    base = Path("ihp-sg13g2") / "alnstrobe_logic" / "base"
    reports, results, logs = (tmp_path / part / base for part in ("reports", "results", "logs"))
    for folder in (reports, results, logs):
        folder.mkdir(parents=True)
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "derate_5.sdc", results / "6_final.sdc")
    shutil.copy(CASES / "route_four.json", logs / "5_2_route.json")
    for log in (CASES / "logs_good").iterdir():
        shutil.copy(log, logs / log.name)
    (logs / "6_report.json").write_text('{"finish__design__instance__count__stdcell": 9807,'
                                        ' "finish__design__instance__area__stdcell": 190000.4}')
    return logs


def test_figures_known_answer(tmp_path):
    flow_folder(tmp_path)
    lines, errors = flow_reports.figures(tmp_path)
    assert errors == []
    assert lines == ["setup_slack_slow_ns = 0.7500", "hold_slack_slow_ns = 0.1200",
                     "setup_slack_fast_ns = 2.5000", "hold_slack_fast_ns = 0.0040",
                     "route_violations = 4", "derate_pct = 5",
                     "wall_min = 61.04", "cpu_min = 360.00",
                     "cells = 9807", "area_um2 = 190000"]


def test_figures_leave_out_what_fails(tmp_path):
    logs = flow_folder(tmp_path, slack="slack_garbled.rpt")
    (logs / "5_2_route.json").unlink()
    lines, errors = flow_reports.figures(tmp_path)
    assert len(errors) == 2
    assert not any("slack" in line or "route_violations" in line for line in lines)
    assert "derate_pct = 5" in lines
