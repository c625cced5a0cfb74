import importlib.util
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"

spec = importlib.util.spec_from_file_location("rtl_runner", ROOT / "tests" / "rtl" / "run.py")
rtl_runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rtl_runner)


def build(top, sources):
    BUILD.mkdir(parents=True, exist_ok=True)
    output = BUILD / f"{top}.vvp"
    result = subprocess.run(rtl_runner.compile_command(top, sources, output),
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return output


# RUNNER

def test_parse_counts_passes_and_failures():
    passed, failed, problems, unknown = rtl_runner.parse(
        "PASS one\nFAIL two: code 3, expected 4\nPASS three\nDONE 2 passed, 1 failed\n")
    assert (passed, failed) == (2, 1)
    assert problems == ["two: code 3, expected 4"]
    assert unknown is None


def test_parse_reads_unknown_outputs():
    assert rtl_runner.parse("PASS a\nunknown outputs: 7\nDONE 1 passed, 0 failed\n")[3] == 7


def test_parse_fails_a_bench_that_did_not_finish():
    passed, failed, problems, _ = rtl_runner.parse("PASS one\nPASS two\n")
    assert (passed, failed) == (2, 1)
    assert "did not finish" in problems[0]


def test_parse_fails_empty_and_garbled_output():
    assert rtl_runner.parse("")[:2] == (0, 1)
    assert rtl_runner.parse("PAS one\nDONE 1 passed, 0 failed\n")[1] == 1
    assert rtl_runner.parse("DONE two passed\n")[1] == 1


def test_parse_fails_counts_that_disagree():
    assert rtl_runner.parse("PASS one\nDONE 0 passed, 1 failed\n")[1] == 1
    assert rtl_runner.parse("FAIL one: x\nDONE 1 passed, 0 failed\n")[1] == 2


def test_runner_fails_a_missing_bench(tmp_path, capsys):
    assert rtl_runner.main(["--build", str(tmp_path), "no_such_tb"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "0 passed, 1 failed"


# LOGIC BENCHES

def test_logic_benches_pass(tmp_path):
    result = subprocess.run(["python3", str(ROOT / "tests" / "rtl" / "run.py"), "--build", str(tmp_path)],
                            capture_output=True, text=True, timeout=1800)
    last = result.stdout.splitlines()[-1]
    assert re.fullmatch(r"\d+ passed, 0 failed", last), result.stdout
    assert result.returncode == 0
    assert "reset_tb: 0 unknown output bits" in result.stdout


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
