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


def test_antenna_count_is_the_last_check():
    assert flow.antenna_nets(case("flow_route_left.log")) == 2


def test_route_log_without_an_antenna_check_fails():
    with pytest.raises(flow.ReportError, match="no antenna check"):
        flow.antenna_nets(case("flow_route_unfinished.log"))


def test_garbled_antenna_count_fails():
    text = case("flow_route_left.log").replace("Found 2 net", "Found two net")
    with pytest.raises(flow.ReportError, match="unparsed antenna line"):
        flow.antenna_nets(text)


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


def test_clock_slacks_are_the_worst_corner_of_each_clock():
    assert flow.clock_slacks(case("flow_timing_slow_worse.rpt")) == {
        "ref": {"setup_slack_ns": 0.4, "hold_slack_ns": 0.08},
        "ck_sd": {"setup_slack_ns": -0.35, "hold_slack_ns": 0.12},
        "fb": {"setup_slack_ns": 6.0, "hold_slack_ns": 0.19},
    }
    assert flow.clock_slacks(case("flow_timing_fast_worse.rpt")) == {
        "ref": {"setup_slack_ns": 1.5, "hold_slack_ns": 0.2},
        "ck_sd": {"setup_slack_ns": 0.9, "hold_slack_ns": 0.05},
        "fb": {"setup_slack_ns": 6.0, "hold_slack_ns": 0.4},
    }


def test_missing_or_garbled_clock_slack_fails():
    text = case("flow_timing_slow_worse.rpt")
    with pytest.raises(flow.ReportError, match="no clock ck_sd at fast"):
        flow.corner_slacks(text.replace("clock ck_sd setup_slack_ns 2.1000 hold_slack_ns 0.1200\n", ""))
    with pytest.raises(flow.ReportError, match="line 5 unparsed"):
        flow.corner_slacks(text.replace("ck_sd setup_slack_ns -0.3500", "ck_sd setup_slack_ns -O.3500"))
    with pytest.raises(flow.ReportError, match="line 5 unparsed"):
        flow.corner_slacks(text.replace("-0.3500 hold_slack_ns 0.3100", "-0.3500 hold 0.3100"))
    with pytest.raises(flow.ReportError, match="line 5 unparsed"):
        flow.corner_slacks(text.replace("clock ck_sd setup_slack_ns -0.3500", "clock sd setup_slack_ns -0.3500"))
    with pytest.raises(flow.ReportError, match="line 5: no timed path"):
        flow.corner_slacks(text.replace("ck_sd setup_slack_ns -0.3500", "ck_sd setup_slack_ns 1e+30"))
    with pytest.raises(flow.ReportError, match="clock ref twice at fast"):
        flow.corner_slacks(text.replace("paths ck_sd ref 0", "clock ref setup_slack_ns 3.1000 hold_slack_ns 0.0800"
                                                             "\npaths ck_sd ref 0"))


def test_a_path_from_ck_sd_to_ref_fails():
    text = case("flow_timing_slow_worse.rpt")
    with pytest.raises(flow.ReportError, match="2 paths run from ck_sd to ref"):
        flow.corner_slacks(text.replace("paths ck_sd ref 0", "paths ck_sd ref 2"))
    with pytest.raises(flow.ReportError, match="no count of paths from ck_sd to ref"):
        flow.corner_slacks(text.replace("paths ck_sd ref 0\n", ""))
    with pytest.raises(flow.ReportError, match="line 13 unparsed"):
        flow.corner_slacks(text.replace("paths ck_sd ref 0", "paths ck_sd ref none"))


def test_empty_timing_report_fails():
    with pytest.raises(flow.ReportError, match="no slow corner"):
        flow.corner_slacks("")


# TYPICAL REPORT

def test_power_is_the_total_column_in_milliwatts():
    assert flow.logic_power_mw(case("flow_typical.rpt")) == pytest.approx(4.20, abs=1e-6)


def test_power_table_missing_fails():
    with pytest.raises(flow.ReportError, match="no power table"):
        flow.logic_power_mw(case("flow_typical_no_power.rpt"))


def test_garbled_power_total_fails():
    with pytest.raises(flow.ReportError, match="unparsed power total"):
        flow.logic_power_mw(case("flow_typical_garbled_power.rpt"))


def test_power_total_that_is_not_the_sum_fails():
    text = case("flow_typical.rpt").replace("1.93e-08   4.20e-03", "1.93e-08   4.20e-02")
    with pytest.raises(flow.ReportError, match="not the sum"):
        flow.logic_power_mw(text)


def test_power_table_without_a_total_or_twice_fails():
    text = case("flow_typical.rpt")
    with pytest.raises(flow.ReportError, match="no total"):
        flow.logic_power_mw("\n".join(line for line in text.splitlines() if not line.startswith("Total")))
    with pytest.raises(flow.ReportError, match="more than one"):
        flow.logic_power_mw(text + text)


def test_power_in_other_units_fails():
    text = case("flow_typical.rpt").replace("Power (Watts)", "Power (mW)")
    with pytest.raises(flow.ReportError, match="unparsed power header"):
        flow.logic_power_mw(text)


def test_cell_count_is_read():
    assert flow.typical_cells(case("flow_typical.rpt")) == 3120


def test_missing_or_garbled_cell_count_fails():
    with pytest.raises(flow.ReportError, match="0 cell counts"):
        flow.typical_cells(case("flow_typical.rpt").replace("cells 3120", ""))
    with pytest.raises(flow.ReportError, match="unparsed cell count"):
        flow.typical_cells(case("flow_typical.rpt").replace("cells 3120", "cells 3,120"))


def test_power_groups_in_milliwatts():
    groups = flow.power_groups(case("flow_typical.rpt"))
    assert groups == {"Sequential": pytest.approx(2.01), "Combinational": pytest.approx(1.29),
                      "Clock": pytest.approx(0.90), "Macro": 0.0, "Pad": 0.0}


def test_garbled_power_group_fails():
    text = case("flow_typical.rpt").replace("2.00e-10   9.00e-04", "2.00e-10   9.OOe-04")
    with pytest.raises(flow.ReportError, match="unparsed power group"):
        flow.power_groups(text)


def test_clock_trees_are_read():
    assert flow.clock_trees(case("flow_typical.rpt")) == {
        "ref": {"buffers": 96, "gates": 12, "flops": 404},
        "ck_sd": {"buffers": 5, "gates": 0, "flops": 27},
        "fb": {"buffers": 7, "gates": 0, "flops": 15},
    }


def test_missing_or_garbled_clock_tree_fails():
    text = case("flow_typical.rpt")
    with pytest.raises(flow.ReportError, match="no tree of ck_sd"):
        flow.clock_trees(text.replace("clock_tree ck_sd buffers 5 gates 0 flops 27\n", ""))
    with pytest.raises(flow.ReportError, match="unparsed clock tree line"):
        flow.clock_trees(text.replace("gates 12", "gates twelve"))
    with pytest.raises(flow.ReportError, match="unparsed clock tree line"):
        flow.clock_trees(text.replace("ref buffers 96 gates 12", "ref gates 12 buffers 96"))
    with pytest.raises(flow.ReportError, match="twice"):
        flow.clock_trees(text + "clock_tree fb buffers 7 gates 0 flops 15\n")
    with pytest.raises(flow.ReportError, match="reaches no flip-flop"):
        flow.clock_trees(text.replace("ck_sd buffers 5 gates 0 flops 27", "ck_sd buffers 5 gates 0 flops 0"))


def test_domain_power_in_milliwatts():
    table = flow.domain_power(case("flow_power_track.rpt"))
    assert table["ref"] == {"flops": pytest.approx(1.80), "tree": pytest.approx(1.20), "logic": pytest.approx(0.25)}
    assert table["ck_sd"] == {"flops": pytest.approx(0.43), "tree": pytest.approx(0.62), "logic": pytest.approx(0.10)}
    assert sum(table["fb"].values()) == 0 and list(table) == list(flow.DOMAINS)


def test_domain_table_that_misses_the_total_fails():
    text = case("flow_power_track.rpt")
    with pytest.raises(flow.ReportError, match="adds up to 3.800 mW, not the total 4.400 mW"):
        flow.domain_power(text.replace("ck_sd 4.3000e-04 6.2000e-04", "ck_sd 4.3000e-04 0.2000e-04"))
    with pytest.raises(flow.ReportError, match="adds up to 5.000 mW"):
        flow.domain_power(text.replace("fb 0.0000e+00 0.0000e+00 0.0000e+00", "fb 6.0000e-04 0.0000e+00 0.0000e+00"))


def test_missing_or_garbled_domain_table_fails():
    text = case("flow_power_track.rpt")
    with pytest.raises(flow.ReportError, match="0 tables by clock domain"):
        flow.domain_power(case("flow_typical.rpt"))
    with pytest.raises(flow.ReportError, match="unparsed header"):
        flow.domain_power(text.replace("domain flops tree logic", "domain flops logic tree"))
    with pytest.raises(flow.ReportError, match="unparsed domain line"):
        flow.domain_power(text.replace("ref 1.8000e-03", "ref 1.8OOOe-03"))
    with pytest.raises(flow.ReportError, match="unparsed domain line"):
        flow.domain_power(text.replace("fb 0.0000e+00", "ref 0.0000e+00"))
    with pytest.raises(flow.ReportError, match="unparsed domain line"):
        flow.domain_power(text.replace("ck_sd 4.3000e-04", "ck_sd -4.3000e-04"))
    with pytest.raises(flow.ReportError, match="cut short"):
        flow.domain_power(text.replace("other 0.0000e+00 0.0000e+00 -1.0000e-13\n", ""))


# ACTIVITY

def test_annotated_pins_are_read():
    assert flow.annotated_pins(case("flow_power_run.rpt")) == 16210


def test_unannotated_pins_other_than_diodes_fail():
    text = case("flow_power_run.rpt").replace("ANTENNA_2/DIODE", "_1234_/A")
    with pytest.raises(flow.ReportError, match="1 pins have no activity from the VCD, _1234_/A first"):
        flow.annotated_pins(text)


def test_unannotated_count_that_is_not_the_list_fails():
    text = case("flow_power_run.rpt").replace("unannotated     2", "unannotated     3")
    with pytest.raises(flow.ReportError, match="lists 2 unannotated pins, not 3"):
        flow.annotated_pins(text)


def test_missing_or_garbled_annotation_fails():
    with pytest.raises(flow.ReportError, match="no activity annotation"):
        flow.annotated_pins(case("flow_typical.rpt"))
    with pytest.raises(flow.ReportError, match="unparsed annotation line"):
        flow.annotated_pins(case("flow_power_run.rpt").replace("16210", "16,210"))
    with pytest.raises(flow.ReportError, match="no pin took"):
        flow.annotated_pins(case("flow_power_run.rpt").replace("16210", "0"))


def test_activity_times_are_read():
    times = flow.activity_times(case("flow_activity.log"))
    assert times == {"enable_fs": 165000000, "lock_fs": 12770000000, "end_fs": 32770000000}


def test_activity_run_without_lock_or_with_a_garbled_time_fails():
    text = case("flow_activity.log")
    with pytest.raises(flow.ReportError, match="no lock_fs"):
        flow.activity_times(text.replace("lock_fs 12770000000\n", ""))
    with pytest.raises(flow.ReportError, match="unparsed activity time"):
        flow.activity_times(text.replace("lock_fs 12770000000", "lock_fs 1.277e10"))
    with pytest.raises(flow.ReportError, match="twice"):
        flow.activity_times(text + "end_fs 32780000000\n")
    with pytest.raises(flow.ReportError, match="out of order"):
        flow.activity_times(text.replace("lock_fs 12770000000", "lock_fs 40000000000"))


# A two-bit count and its clock in a dump of the activity run's form, written out here rather than
# kept as a waveform file.
COUNT_DUMP = (
    '$date today $end\n'
    '$timescale 1fs $end\n'
    '$scope module activity_tb $end\n'
    '$scope module controller $end\n'
    '$var wire 1 ! clk $end\n'
    '$var wire 2 " code [1:0] $end\n'
    '$upscope $end\n'
    '$upscope $end\n'
    '$enddefinitions $end\n'
    '$comment Show the parameter values. $end\n'
    '$dumpall\n'
    '$end\n'
    '#100\n'
    '$dumpvars\n'
    '0!\n'
    'b00 "\n'
    '$end\n'
    '#150\n'
    '1!\n'
    '#200\n'
    '0!\n'
    'b01 "\n'
    '#250\n'
    '1!\n'
    '#300\n'
    '0!\n'
    'b10 "\n'
    '#350\n'
    '1!\n'
    '#400\n'
    '0!\n'
)


def window(start, end, text=None):
    lines = (text or COUNT_DUMP).splitlines(keepends=True)
    return "".join(flow.vcd_window(lines, start, end))


def test_vcd_window_opens_with_the_values_at_its_start():
    text = window(200, 300)
    body = text[text.index("$enddefinitions"):].splitlines()[1:]
    assert body == ["#200", "$dumpvars", "0!", 'b01 "', "$end", "#250", "1!", "#300", "0!", 'b10 "']
    assert text.startswith("$date today $end\n$timescale 1fs $end\n")


def test_vcd_window_between_times_closes_at_its_end():
    body = window(120, 260).split("$enddefinitions $end\n")[1].splitlines()
    assert body == ["#120", "$dumpvars", "0!", 'b00 "', "$end", "#150", "1!", "#200", "0!", 'b01 "', "#250",
                    "1!", "#260"]


def test_vcd_window_outside_the_dump_fails():
    with pytest.raises(flow.ReportError, match="ends before the window closes"):
        window(300, 500)
    with pytest.raises(flow.ReportError, match="begins after the window opens"):
        window(50, 300)
    with pytest.raises(flow.ReportError, match="empty VCD window"):
        window(300, 300)


def test_garbled_vcd_fails():
    with pytest.raises(flow.ReportError, match="unparsed: #2x0"):
        window(100, 400, COUNT_DUMP.replace("#200", "#2x0"))
    with pytest.raises(flow.ReportError, match="unparsed: \\$dumpoff"):
        window(100, 400, COUNT_DUMP.replace("#250\n", "#250\n$dumpoff\n"))
    with pytest.raises(flow.ReportError, match="time runs back"):
        window(100, 400, COUNT_DUMP.replace("#300", "#180"))
    with pytest.raises(flow.ReportError, match="no end of definitions"):
        window(100, 400, COUNT_DUMP.replace("$enddefinitions", "$definitions"))


# STAGE TIMES

def timed_log(wall, user, system):
    return (f"[INFO] step\nElapsed time: {wall}[h:]min:sec. CPU time: user {user} sys {system} (98%). "
            "Peak memory: 671508KB.\n")


STAGE_LOGS = {
    "1_1_yosys_canonicalize": timed_log("0:01.06", "0.94", "0.10"),
    "1_2_yosys": timed_log("0:42.31", "41.56", "1.05"),
    "2_1_floorplan": timed_log("0:12.00", "11.00", "1.00"),
    "3_3_place_gp": timed_log("1:30.00", "250.00", "2.00"),
    "4_1_cts": timed_log("0:40.00", "39.00", "1.00"),
    "5_1_grt": timed_log("2:00.00", "300.00", "0.00"),
    "5_2_route": timed_log("1:02:03", "7000.00", "20.00"),
    "6_report": timed_log("0:20.00", "19.50", "0.50"),
}


def test_stage_times_add_up_each_stage():
    times = flow.stage_times(STAGE_LOGS)
    assert times["synthesis"] == pytest.approx((43.65, 43.37))
    assert times["placement"] == pytest.approx((252.0, 90.0))
    assert times["detailed routing"] == pytest.approx((7020.0, 3723.0))
    assert list(times) == [stage for stage, _ in flow.STAGES]


def test_stage_without_a_time_fails():
    logs = dict(STAGE_LOGS, **{"4_1_cts": "[INFO CTS-0001] no time line\n"})
    with pytest.raises(flow.ReportError, match="clock tree"):
        flow.stage_times(logs)


def test_garbled_time_line_fails():
    logs = dict(STAGE_LOGS, **{"5_1_grt": timed_log("2:00.00", "3OO.00", "0.00")})
    with pytest.raises(flow.ReportError, match="unparsed time line"):
        flow.stage_times(logs)


def test_missing_log_folder_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing log folder"):
        flow.read_logs(tmp_path / "logs")


# BENCH FIGURES

POWER_REPORTS = {("run", 100e6): case("flow_power_run.rpt"), ("track", 100e6): case("flow_power_track.rpt")}


def test_figures_take_the_worst_of_both_corners():
    values, _ = flow.figures(case("flow_route_left.log"), case("flow_timing_fast_worse.rpt"),
                             case("flow_typical.rpt"), POWER_REPORTS)
    assert values == {"route_violations": 3, "antenna_nets": 2, "setup_slack_ns": 0.9, "hold_slack_ns": 0.05,
                      "logic_power_mw": pytest.approx(4.60), "logic_power_track_mw": pytest.approx(4.40),
                      "logic_power_run_mw": pytest.approx(4.60), "logic_power_vectorless_mw": pytest.approx(4.20),
                      "logic_power_worst_reference_mhz": pytest.approx(100.0), "cells": 3120,
                      "setup_slack_ref_ns": 1.5, "hold_slack_ref_ns": 0.2, "setup_slack_ck_sd_ns": 0.9,
                      "hold_slack_ck_sd_ns": 0.05, "setup_slack_fb_ns": 6.0, "hold_slack_fb_ns": 0.4,
                      "clock_buffers_ref": 96, "clock_gates_ref": 12, "clock_buffers_ck_sd": 5,
                      "clock_gates_ck_sd": 0, "clock_buffers_fb": 7, "clock_gates_fb": 0,
                      "logic_power_ref_mw": pytest.approx(3.25), "logic_power_ck_sd_mw": pytest.approx(1.35),
                      "logic_power_fb_mw": 0.0, "logic_power_flops_mw": pytest.approx(2.23),
                      "logic_power_tree_mw": pytest.approx(1.82), "logic_power_logic_mw": pytest.approx(0.55),
                      "clock_tree_power_ref_mw": pytest.approx(1.15), "clock_tree_power_ck_sd_mw": pytest.approx(0.67),
                      "clock_tree_power_fb_mw": 0.0}


def test_power_figure_is_the_larger_window_in_either_order():
    swapped = {("run", 100e6): POWER_REPORTS[("track", 100e6)], ("track", 100e6): POWER_REPORTS[("run", 100e6)]}
    values, _ = flow.figures(case("flow_route.log"), case("flow_timing_slow_worse.rpt"),
                             case("flow_typical.rpt"), swapped)
    assert values["logic_power_mw"] == pytest.approx(4.60)
    assert values["logic_power_track_mw"] == pytest.approx(4.60)
    assert values["logic_power_run_mw"] == pytest.approx(4.40)


@pytest.mark.parametrize("order", [(100e6, 100.0029e6), (100.0029e6, 100e6)])
def test_power_figure_is_the_worst_reference_in_either_order(order):
    higher = case("flow_power_track.rpt").replace("3.44e-03   9.60e-04   1.93e-08   4.40e-03",
                                                "4.14e-03   9.60e-04   1.93e-08   5.10e-03")
    higher = higher.replace("ref 1.8000e-03", "ref 2.5000e-03")
    reports = {("run", order[0]): POWER_REPORTS[("run", 100e6)], ("track", order[0]): higher,
               ("run", order[1]): POWER_REPORTS[("run", 100e6)], ("track", order[1]): POWER_REPORTS[("track", 100e6)]}
    values, _ = flow.figures(case("flow_route.log"), case("flow_timing_slow_worse.rpt"),
                             case("flow_typical.rpt"), reports)
    assert values["logic_power_mw"] == pytest.approx(5.10)
    assert values["logic_power_worst_reference_mhz"] == pytest.approx(order[0] / 1e6)
    assert values["logic_power_ref_mw"] == pytest.approx(3.95)


def test_power_without_a_track_window_fails():
    reports = {("run", 100e6): POWER_REPORTS[("run", 100e6)]}
    with pytest.raises(flow.ReportError, match="no power report of the track window"):
        flow.figures(case("flow_route.log"), case("flow_timing_slow_worse.rpt"), case("flow_typical.rpt"),
                     reports)


def test_power_window_without_annotation_fails():
    reports = dict(POWER_REPORTS)
    reports[("track", 100e6)] = case("flow_typical.rpt")
    with pytest.raises(flow.ReportError, match="no activity annotation"):
        flow.figures(case("flow_route.log"), case("flow_timing_slow_worse.rpt"), case("flow_typical.rpt"),
                     reports)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing report"):
        flow.read_text(tmp_path / "flow_timing.rpt")


def test_bench_fails_without_the_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "--out", str(tmp_path / "run")],
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "the flow failed" in result.stderr
    assert result.stdout == ""
