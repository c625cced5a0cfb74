import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rtl_runner = load("rtl_runner", ROOT / "tests" / "rtl" / "run.py")
synth_check = load("synth_check", ROOT / "tests" / "rtl" / "synth_check.py")
rtl_bench = load("rtl_bench", ROOT / "benches" / "rtl.py")


def build(top, sources):
    BUILD.mkdir(parents=True, exist_ok=True)
    output = BUILD / f"{top}.vvp"
    result = subprocess.run(rtl_runner.compile_command(top, sources, output),
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return output


# RUNNER

def test_parse_counts_passes_and_failures():
    passed, failed, problems, unknown, _, _ = rtl_runner.parse(
        "PASS one\nFAIL two: code 3, expected 4\nPASS three\nDONE 2 passed, 1 failed\n")
    assert (passed, failed) == (2, 1)
    assert problems == ["two: code 3, expected 4"]
    assert unknown is None


def test_parse_reads_unknown_outputs():
    assert rtl_runner.parse("PASS a\nunknown outputs: 7\nDONE 1 passed, 0 failed\n")[3] == 7


def test_parse_fails_a_bench_that_did_not_finish():
    passed, failed, problems, *_ = rtl_runner.parse("PASS one\nPASS two\n")
    assert (passed, failed) == (2, 1)
    assert "did not finish" in problems[0]


def test_parse_fails_empty_and_garbled_output():
    assert rtl_runner.parse("")[:2] == (0, 1)
    assert rtl_runner.parse("PAS one\nDONE 1 passed, 0 failed\n")[1] == 1
    assert rtl_runner.parse("DONE two passed\n")[1] == 1


def test_parse_fails_counts_that_disagree():
    assert rtl_runner.parse("PASS one\nDONE 0 passed, 1 failed\n")[1] == 1
    assert rtl_runner.parse("FAIL one: x\nDONE 1 passed, 0 failed\n")[1] == 2


# LISTED MISSES

LISTED = {"drift, lock holds": "too fast for the tracking gear"}


def test_a_listed_miss_is_counted_apart():
    counts = rtl_runner.parse("PASS one\nFAIL drift, lock holds: lock lost\nDONE 1 passed, 1 failed\n", LISTED)
    assert (counts.passed, counts.failed) == (1, 0)
    assert counts.missed == ["drift, lock holds"] and counts.mended == [] and counts.problems == []


def test_an_unlisted_failure_is_counted_beside_a_listed_miss():
    counts = rtl_runner.parse("FAIL one: code 3\nFAIL drift, lock holds: lock lost\nDONE 0 passed, 2 failed\n",
                              LISTED)
    assert (counts.passed, counts.failed) == (0, 1)
    assert counts.problems == ["one: code 3"] and counts.missed == ["drift, lock holds"]
    counts = rtl_runner.parse("FAIL drift, lock holds: lock lost\nFAIL one: code 3\nDONE 0 passed, 2 failed\n",
                              LISTED)
    assert (counts.failed, counts.missed) == (1, ["drift, lock holds"])


def test_a_listed_check_that_passes_is_reported():
    counts = rtl_runner.parse("PASS one\nPASS drift, lock holds\nDONE 2 passed, 0 failed\n", LISTED)
    assert (counts.passed, counts.failed, counts.missed) == (2, 0, [])
    assert counts.mended == ["drift, lock holds"]
    lines = rtl_runner.report("loop_tb", counts, LISTED)
    assert lines == ["MENDED loop_tb: drift, lock holds: a listed miss passes, so it comes off the list"]


def test_a_listed_check_that_never_ran_or_ran_twice_fails():
    counts = rtl_runner.parse("PASS one\nDONE 1 passed, 0 failed\n", LISTED)
    assert counts.failed == 1 and "0 times" in counts.problems[0]
    counts = rtl_runner.parse("FAIL drift, lock holds: a\nFAIL drift, lock holds: b\nDONE 0 passed, 2 failed\n",
                              LISTED)
    assert counts.failed == 1 and "2 times" in counts.problems[0]


def test_a_subset_run_may_leave_a_listed_check_out_but_not_run_it_twice():
    counts = rtl_runner.parse("PASS one\nDONE 1 passed, 0 failed\n", LISTED, subset=True)
    assert (counts.passed, counts.failed, counts.problems) == (1, 0, [])
    counts = rtl_runner.parse("FAIL drift, lock holds: a\nFAIL drift, lock holds: b\nDONE 0 passed, 2 failed\n",
                              LISTED, subset=True)
    assert counts.failed == 1 and "2 times" in counts.problems[0]
    assert rtl_runner.parse("PASS one\n", LISTED, subset=True)[1] == 1


def test_a_listed_miss_still_counts_against_the_bench_total():
    counts = rtl_runner.parse("PASS one\nFAIL drift, lock holds: lock lost\nDONE 1 passed, 0 failed\n", LISTED)
    assert counts.failed == 1 and "the log shows 1, 1" in counts.problems[0]


def test_the_list_of_misses_is_read_and_refuses_a_garbled_line(tmp_path):
    listed = rtl_runner.listed_misses()
    assert "drift from -40 to 125 C and back, lock holds" in listed["loop_tb"]
    path = tmp_path / "misses.txt"
    path.write_text("# bench | check | reason\nloop_tb | drift, lock holds\n")
    with pytest.raises(ValueError):
        rtl_runner.listed_misses(path)
    path.write_text("loop_tb | a | one\nloop_tb | a | two\n")
    with pytest.raises(ValueError):
        rtl_runner.listed_misses(path)
    with pytest.raises(OSError):
        rtl_runner.listed_misses(tmp_path / "none.txt")


def test_runner_fails_without_its_list_of_misses(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rtl_runner, "MISSES", tmp_path / "none.txt")
    assert rtl_runner.main(["--build", str(tmp_path), "units_tb"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "0 passed, 1 failed"


def test_runner_fails_a_missing_bench(tmp_path, capsys):
    assert rtl_runner.main(["--build", str(tmp_path), "no_such_tb"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "0 passed, 1 failed"


# LOGIC BENCHES

def test_unit_control_and_reset_benches_pass(tmp_path):
    result = subprocess.run(["python3", str(ROOT / "tests" / "rtl" / "run.py"), "--build", str(tmp_path),
                             "units_tb", "ctrl_tb", "reset_tb"],
                            capture_output=True, text=True, timeout=1800)
    last = result.stdout.splitlines()[-1]
    assert re.fullmatch(r"\d+ passed, 0 failed", last), result.stdout
    assert result.returncode == 0
    assert "reset_tb: 0 unknown output bits" in result.stdout


# An unknown output forced for a moment, in tracking or on one register word, must fail the
# reset test and show in its count.
INJECTIONS = {
    "lock in tracking": """
    wait (reset_tb.controller.state == rioma_pkg::STATE_TRACK);
    #100 force reset_tb.lock = 1'bx;
    #20 release reset_tb.lock;""",
    "read word 9": """
    wait (reset_tb.reg_reset_n === 1'b1 && reset_tb.reg_addr === 4'd9);
    #6 force reset_tb.reg_rdata = 16'hxxxx;
    #6 release reset_tb.reg_rdata;""",
}


@pytest.mark.parametrize("fault", list(INJECTIONS))
def test_reset_bench_fails_on_an_unknown_output(tmp_path, fault):
    (tmp_path / "inject.sv").write_text("`timescale 1ns/1ps\nmodule inject;\n  initial begin"
                                        + INJECTIONS[fault] + "\n  end\nendmodule\n")
    sources = [rtl_runner.PLANT, ROOT / "tests" / "rtl" / "reset_tb.sv", tmp_path / "inject.sv"]
    command = rtl_runner.compile_command("reset_tb", sources, tmp_path / "reset_tb.vvp") + ["-s", "inject"]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=600)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "reset_tb.vvp")] + rtl_runner.PLUSARGS["reset_tb"],
                         capture_output=True, text=True, timeout=600)
    counts = rtl_runner.parse(ran.stdout)
    assert counts.failed >= 1 and counts.unknown and counts.unknown > 0, ran.stdout[-3000:]
    if fault == "read word 9":
        assert any("every register reads known: 16 unknown bits, words at 9" in problem
                   for problem in counts.problems), ran.stdout[-3000:]


def test_reset_bench_fails_without_the_plant(tmp_path, monkeypatch):
    monkeypatch.setitem(rtl_bench.run.EXTRA_SOURCES, "reset_tb", [tmp_path / "missing_plant.sv"])
    assert rtl_bench.reset_unknowns(tmp_path) is None


def test_reset_bench_fails_on_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setitem(rtl_runner.PLUSARGS, "reset_tb", ["+cases=" + str(tmp_path)])
    counts, _ = rtl_runner.run_bench("reset_tb", tmp_path)
    assert counts.failed >= 1
    assert any("did not finish" in problem or "vvp exited" in problem for problem in counts.problems)


# CLOSED-LOOP BENCH
# The whole closed-loop bench runs once, in the rtl bench under signoff, which fails unless every
# check of tests/rtl/loop_checks.txt ran exactly once.
LOOP_CHECKS = rtl_runner.expected_checks(rtl_runner.CHECK_LISTS["loop_tb"])
LISTED_MISSES = rtl_runner.listed_misses()["loop_tb"]


def loop_log(results):
    lines = [f"{verdict} {check}: detail" for check, verdict in results]
    passed = sum(verdict == "PASS" for _, verdict in results)
    return "\n".join(lines + [f"DONE {passed} passed, {len(results) - passed} failed"]) + "\n"


def test_loop_check_list_holds_every_listed_miss():
    assert len(LOOP_CHECKS) > 100
    assert set(LISTED_MISSES) <= set(LOOP_CHECKS)


def test_loop_parse_passes_every_check_run_once():
    checks = ["first check", "second check", "third check"]
    counts = rtl_runner.parse(loop_log([(check, "PASS") for check in checks]), expected=checks)
    assert (counts.passed, counts.failed, counts.problems) == (3, 0, [])


@pytest.mark.parametrize("results, problem", [
    ([("first check", "PASS"), ("third check", "PASS")], "check ran 0 times: second check"),
    ([("first check", "PASS"), ("second check", "PASS"), ("second check", "PASS"), ("third check", "PASS")],
     "check ran 2 times: second check"),
    ([("first check", "PASS"), ("second check", "PASS"), ("third check", "PASS"), ("fourth check", "PASS")],
     "check not in the bench's list: fourth check"),
])
def test_loop_parse_fails_a_missing_repeated_or_unlisted_check(results, problem):
    counts = rtl_runner.parse(loop_log(results), expected=["first check", "second check", "third check"])
    assert counts.failed >= 1
    assert problem in counts.problems


def test_loop_parse_counts_a_listed_miss_apart():
    checks = ["first check", "second check"]
    counts = rtl_runner.parse(loop_log([("first check", "PASS"), ("second check", "FAIL")]),
                              listed={"second check": "fails today"}, expected=checks)
    assert (counts.failed, counts.missed, counts.problems) == (0, ["second check"], [])


def test_loop_subset_may_leave_checks_out():
    counts = rtl_runner.parse(loop_log([("first check", "PASS")]), subset=True,
                              expected=["first check", "second check"])
    assert (counts.failed, counts.problems) == (0, [])


@pytest.mark.parametrize("text", ["", "# only a comment\n", "one check\none check\n"])
def test_check_list_empty_or_repeated_fails(tmp_path, text):
    path = tmp_path / "checks.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        rtl_runner.expected_checks(path)


def test_loop_bench_fails_on_a_missing_check_list(tmp_path, monkeypatch):
    monkeypatch.setitem(rtl_runner.CHECK_LISTS, "loop_tb", tmp_path / "missing.txt")
    counts, _ = rtl_runner.run_bench("loop_tb", tmp_path)
    assert counts.failed == 1 and "check list unreadable" in counts.problems[0]


def test_rtl_bench_fails_without_the_plant(tmp_path, monkeypatch):
    monkeypatch.setitem(rtl_bench.run.EXTRA_SOURCES, "loop_tb", [tmp_path / "missing_plant.sv"])
    assert rtl_bench.loop_failures(tmp_path) is None


def test_loop_bench_fails_on_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setitem(rtl_runner.PLUSARGS, "loop_tb", ["+cases=" + str(tmp_path)])
    counts, _ = rtl_runner.run_bench("loop_tb", tmp_path)
    assert counts.failed >= 1
    assert any("did not finish" in problem or "vvp exited" in problem for problem in counts.problems)


# SYNTHESIS CHECK

def test_synth_check_passes_on_the_logic():
    assert synth_check.main([]) == 0


# A listed miss: the sigma-delta's two stages at DCO/8 took the logic from 3,493 cells over
# the budget, to 3,902 now in Yosys's generic synthesis (the pending list's logic_cells).
@pytest.mark.xfail(strict=True, reason="logic over its 3,500-cell budget since the sigma-delta moved to DCO/8")
def test_logic_within_its_cell_budget():
    assert synth_check.main(["--budget", "3500"]) == 0


def test_cell_budget_fails_a_larger_logic():
    assert synth_check.main(["--budget", "3000"]) == 1


def test_synth_check_fails_on_a_latch():
    assert synth_check.main(["--top", "latch_top", str(ROOT / "tests" / "cases" / "rtl_latch.sv")]) == 1


def test_synth_check_fails_on_a_multiple_driver():
    assert synth_check.main(["--top", "multi_top",
                             str(ROOT / "tests" / "cases" / "rtl_multiple_driver.sv")]) == 1


def test_synth_check_fails_without_yosys(monkeypatch):
    monkeypatch.setattr(synth_check.shutil, "which", lambda tool: None)
    assert synth_check.main([]) == 1


def test_synth_check_fails_on_a_missing_statistics_section():
    log = "Found and reported 0 problems.\n"
    assert synth_check.judge(0, log, "rioma_ctrl") == (None, "no statistics section for rioma_ctrl")
    assert synth_check.judge(0, log + "=== rioma_ctrl ===\n    12 cells\n", "rioma_ctrl") == (12, None)
    assert synth_check.judge(0, "=== rioma_ctrl ===\n    12 cells\n", "rioma_ctrl")[0] is None


# D_COSIM

def run_smoke(deck):
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)


def test_cosim_smoke_deck_passes():
    build("rioma_cosim", [ROOT / "rtl" / "cosim" / "rioma_cosim.sv"])
    result = run_smoke(ROOT / "tests" / "cases" / "cosim_smoke.sp")
    assert "cosim_smoke: 15 checks 0 failed" in result.stdout, result.stdout[-3000:]
    assert result.returncode == 0


def test_cosim_smoke_deck_fails_without_preset(tmp_path):
    build("rioma_cosim", [ROOT / "rtl" / "cosim" / "rioma_cosim.sv"])
    deck = (ROOT / "tests" / "cases" / "cosim_smoke.sp").read_text()
    deck = deck.replace("tests/cases/cosim_preset.hex", str(tmp_path / "missing.hex"))
    (tmp_path / "smoke.sp").write_text(deck)
    result = run_smoke(tmp_path / "smoke.sp")
    assert result.returncode != 0
    assert "15 checks 0 failed" not in result.stdout


# STAND-IN LOOP

def test_standin_loop_locks_from_both_signs():
    binary = build("rioma_standin", [ROOT / "model" / "standin" / "rioma_standin.sv"])
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-3000:]
    assert "lead: locked" in result.stdout
    assert "lag: locked" in result.stdout
