# ============================================================================
# test_flow.py : readers of the flow's timing and route reports
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run as flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack of a report_checks listing
# ----------------------------------------------------------------------------

def test_setup_slack_is_the_smaller_of_two_groups():
    assert flow.worst_slack(case("flow_setup_slow.rpt"), "slow") == pytest.approx(2998.8496, abs=1e-4)


def test_violated_slack_keeps_its_sign():
    assert flow.worst_slack(case("flow_hold_violated.rpt"), "fast") == pytest.approx(-0.0420, abs=1e-4)


def test_report_of_another_corner_fails():
    with pytest.raises(flow.FlowError, match="corner"):
        flow.worst_slack(case("flow_setup_slow.rpt"), "fast")


def test_report_without_paths_fails():
    with pytest.raises(flow.FlowError, match="no slack"):
        flow.worst_slack(case("flow_no_paths.rpt"), "fast")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.worst_slack(case("flow_garbled.rpt"), "fast")


def test_path_without_slack_fails():
    text = case("flow_hold_violated.rpt").replace("-0.0420   slack (VIOLATED)", "")
    with pytest.raises(flow.FlowError, match="2 paths but 1 slacks"):
        flow.worst_slack(text, "fast")


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("", "slow")


# ----------------------------------------------------------------------------
# Route metrics
# ----------------------------------------------------------------------------

def test_route_violations_add_drc_errors_and_antenna_nets():
    assert flow.route_violations(case("flow_route.json")) == 4


def test_missing_antenna_metric_fails():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_violations(case("flow_route_no_antenna.json"))


def test_truncated_metrics_fail():
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.route_violations(case("flow_route.json")[:80])


def test_text_metric_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.metric('{"detailedroute__route__drc_errors": "N/A"}', "detailedroute__route__drc_errors")


# ----------------------------------------------------------------------------
# Derate of the final SDC
# ----------------------------------------------------------------------------

def test_derates_are_read():
    assert flow.derates(case("flow_derate.sdc")) == {"early": 0.95, "late": 1.05}


def test_derate_on_cells_only_fails():
    with pytest.raises(flow.FlowError, match="every delay"):
        flow.derates(case("flow_cell_derate.sdc"))


def test_missing_early_derate_fails():
    with pytest.raises(flow.FlowError, match="no early derate"):
        flow.derates(case("flow_late_derate.sdc"))


# ----------------------------------------------------------------------------
# Whole run folder
# ----------------------------------------------------------------------------

def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_figures(tmp_path)
