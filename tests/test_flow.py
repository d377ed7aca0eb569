from pathlib import Path

import pytest

from westwind import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run(capsys, drc="drc_clean.rpt", route="route_clean.log", slow="sta_setup_worse.log", fast="sta_hold_worse.log"):
    code = flow.main([
        "--drc-report", str(CASES / drc),
        "--route-log", str(CASES / route),
        "--slow", str(CASES / slow),
        "--fast", str(CASES / fast),
    ])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# routing

def test_clean_route_counts_the_last_iteration():
    assert flow.routing_violations(CASES / "drc_clean.rpt", CASES / "route_clean.log") == 0


def test_markers_and_last_antenna_check_add_up():
    assert flow.routing_violations(CASES / "drc_dirty.rpt", CASES / "route_dirty.log") == 5


def test_report_that_disagrees_with_log_fails():
    with pytest.raises(flow.FlowError, match="route log counts 0"):
        flow.routing_violations(CASES / "drc_dirty.rpt", CASES / "route_clean.log")


def test_antenna_check_before_routing_does_not_count():
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.routing_violations(CASES / "drc_clean.rpt", CASES / "route_antenna_early.log")


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no final count"):
        flow.routing_violations(CASES / "drc_clean.rpt", CASES / "sta_setup_worse.log")


def test_missing_drc_report_fails():
    with pytest.raises(flow.FlowError, match="no such file"):
        flow.routing_violations(CASES / "absent.rpt", CASES / "route_clean.log")


# slack

def test_worst_is_setup_when_setup_is_lower():
    assert flow.worst_slack(CASES / "sta_setup_worse.log") == pytest.approx(-0.25)


def test_worst_is_hold_when_hold_is_lower():
    assert flow.worst_slack(CASES / "sta_hold_worse.log") == pytest.approx(-0.04)


@pytest.mark.parametrize("case, message", [
    ("sta_no_hold.log", "no hold slack"),
    ("sta_garbled.log", "not a number"),
    ("sta_unconstrained.log", "no constrained path"),
    ("absent.log", "no such file"),
])
def test_bad_timing_log_fails(case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.worst_slack(CASES / case)


# command line

def test_prints_three_figures(capsys):
    code, out, err = run(capsys)
    assert code == 0, err
    assert out.splitlines() == ["violations = 0", "slack_slow_ns = -0.2500", "slack_fast_ns = -0.0400"]


def test_corners_stay_apart(capsys):
    code, out, _ = run(capsys, slow="sta_hold_worse.log", fast="sta_setup_worse.log")
    assert code == 0
    assert out.splitlines()[1:] == ["slack_slow_ns = -0.0400", "slack_fast_ns = -0.2500"]


def test_any_bad_input_prints_nothing_and_fails(capsys):
    code, out, err = run(capsys, fast="sta_garbled.log")
    assert code == 1
    assert out == ""
    assert "not a number" in err
