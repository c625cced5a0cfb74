import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ROUTE LOG

def test_route_count_is_the_last_iteration():
    assert flow.route_violations(case("flow_route.log")) == 0


def test_route_count_left_after_the_last_iteration():
    assert flow.route_violations(case("flow_route_left.log")) == 3


def test_route_log_cut_before_the_end_fails():
    with pytest.raises(flow.ReportError, match="end of detailed routing"):
        flow.route_violations(case("flow_route_unfinished.log"))


def test_route_log_with_a_garbled_count_fails():
    with pytest.raises(flow.ReportError, match="unparsed"):
        flow.route_violations(case("flow_route_garbled.log"))


def test_route_log_of_a_failed_step_fails():
    text = case("flow_route.log") + "[ERROR DRT-0218] Guide is not connected to design for net n1.\n"
    with pytest.raises(flow.ReportError, match="holds an error"):
        flow.route_violations(text)


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.ReportError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# TIMING REPORT

def test_corner_slacks_are_read_as_written():
    slacks = flow.corner_slacks(case("flow_timing_slow_worse.rpt"))
    assert slacks == {
        "slow": {"setup_slack_ns": -0.35, "hold_slack_ns": 0.25},
        "fast": {"setup_slack_ns": 2.1, "hold_slack_ns": 0.08},
    }


def test_worst_setup_at_slow_and_hold_at_fast():
    worst = flow.worst_slacks(flow.corner_slacks(case("flow_timing_slow_worse.rpt")))
    assert worst["setup_slack_ns"] == (-0.35, "slow")
    assert worst["hold_slack_ns"] == (0.08, "fast")


def test_worst_setup_at_fast_and_hold_at_slow():
    worst = flow.worst_slacks(flow.corner_slacks(case("flow_timing_fast_worse.rpt")))
    assert worst["setup_slack_ns"] == (0.9, "fast")
    assert worst["hold_slack_ns"] == (0.05, "slow")


def test_missing_corner_fails():
    with pytest.raises(flow.ReportError, match="no fast corner"):
        flow.corner_slacks(case("flow_timing_no_fast.rpt"))


def test_missing_hold_slack_fails():
    with pytest.raises(flow.ReportError, match="no hold_slack_ns at fast"):
        flow.corner_slacks(case("flow_timing_no_hold.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(flow.ReportError, match="line 2 unparsed"):
        flow.corner_slacks(case("flow_timing_garbled.rpt"))


def test_untimed_corner_fails():
    with pytest.raises(flow.ReportError, match="line 2 unparsed"):
        flow.corner_slacks(case("flow_timing_untimed.rpt"))


def test_infinite_slack_fails():
    text = case("flow_timing_slow_worse.rpt").replace("2.1000", "1e+30")
    with pytest.raises(flow.ReportError, match="no timed path"):
        flow.corner_slacks(text)


def test_unknown_corner_and_repeated_corner_fail():
    text = case("flow_timing_slow_worse.rpt")
    with pytest.raises(flow.ReportError, match="unknown corner typical"):
        flow.corner_slacks(text + "corner typical\n")
    with pytest.raises(flow.ReportError, match="corner slow twice"):
        flow.corner_slacks(text + "corner slow\n")


def test_empty_timing_report_fails():
    with pytest.raises(flow.ReportError, match="no slow corner"):
        flow.corner_slacks("")


# BENCH FIGURES

def test_figures_take_the_worst_of_both_corners():
    values, _ = flow.figures(case("flow_route_left.log"), case("flow_timing_fast_worse.rpt"))
    assert values == {"route_violations": 3, "setup_slack_ns": 0.9, "hold_slack_ns": 0.05}


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing report"):
        flow.read_text(tmp_path / "flow_timing.rpt")


def test_bench_fails_without_the_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "--out", str(tmp_path / "run")],
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "the flow failed" in result.stderr
    assert "slack" not in result.stdout and "route_violations" not in result.stdout
