import shutil
from pathlib import Path

import pytest

from rhinocal import flow_report
from rhinocal.flow_report import FlowReportError

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "flow_known"
REPORTS = Path("reports/sky130hd/sar_controller/base")
LOGS = Path("logs/sky130hd/sar_controller/base")


def test_known_flow():
    assert flow_report.figures(KNOWN) == {"route_violations": 3, "slack_slow_ns": 0.187, "slack_fast_ns": 0.095}


def test_printed_figures(capsys):
    flow_report.main(["flow_report", str(KNOWN)])
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3", "slack_slow_ns = 0.187", "slack_fast_ns = 0.095"]


def test_worse_side_in_either_order():
    # slow lists setup first and hold is worse; fast lists hold first and setup is worse
    assert flow_report.worst_slack(KNOWN / REPORTS / "6_slack_slow.rpt") == 0.187
    assert flow_report.worst_slack(KNOWN / REPORTS / "6_slack_fast.rpt") == 0.095


def test_negative_slack_stays_negative():
    assert flow_report.worst_slack(CASES / "flow_negative_slack.rpt") == -0.350


def test_clean_route():
    assert flow_report.route_violations(CASES / "flow_route_clean.log", CASES / "flow_route_clean.rpt") == 0


@pytest.mark.parametrize("name, message", [
    ("flow_hold_missing.rpt", "no 'worst slack min'"),
    ("flow_garbled_slack.rpt", "unreadable slack"),
    ("flow_infinite_slack.rpt", "unreadable slack"),
    ("flow_no_such_report.rpt", "cannot read"),
])
def test_bad_slack_report_fails(name, message):
    with pytest.raises(FlowReportError, match=message):
        flow_report.worst_slack(CASES / name)


def test_bad_route_log_fails():
    drc = KNOWN / REPORTS / "5_route_drc.rpt"
    with pytest.raises(FlowReportError, match="unreadable violation count"):
        flow_report.route_violations(CASES / "flow_route_garbled.log", drc)
    with pytest.raises(FlowReportError, match="no 'Number of violations'"):
        flow_report.route_violations(CASES / "flow_route_unfinished.log", drc)


def test_route_log_against_drc_report():
    with pytest.raises(FlowReportError, match="lists 0"):
        flow_report.route_violations(KNOWN / LOGS / "5_2_route.log", CASES / "flow_route_clean.rpt")
    with pytest.raises(FlowReportError, match="cannot read"):
        flow_report.route_violations(KNOWN / LOGS / "5_2_route.log", CASES / "flow_no_such_report.rpt")


def test_missing_corner_report_exits_nonzero(tmp_path):
    shutil.copytree(KNOWN, tmp_path / "flow")
    (tmp_path / "flow" / REPORTS / "6_slack_fast.rpt").unlink()
    with pytest.raises(SystemExit) as stop:
        flow_report.main(["flow_report", str(tmp_path / "flow")])
    assert "6_slack_fast.rpt" in str(stop.value.code)
