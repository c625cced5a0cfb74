#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ["units_tb", "ctrl_tb", "reset_tb", "loop_tb"]

# Closed-loop benches run around the model's plant and read the DCO tables in tests/cases.
PLANT = ROOT / "model" / "rioma_plant.sv"
EXTRA_SOURCES = {"loop_tb": [PLANT]}
PLUSARGS = {"loop_tb": ["+cases=" + str(ROOT / "tests" / "cases")]}
TIME_LIMIT = 600  # seconds a bench, a hang counts as a failure

RESULT = re.compile(r"^(PASS|FAIL) (.+)$")
DONE = re.compile(r"^DONE (\d+) passed, (\d+) failed$")
UNKNOWN = re.compile(r"^unknown outputs: (\d+)$")


def rtl_sources():
    package = ROOT / "rtl" / "rioma_pkg.sv"
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)
    return [package] + others


def compile_command(top, sources, output):
    """iverilog command that builds top from the RTL and the given extra sources."""
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "tests" / "rtl"),
               "-o", str(output), "-s", top]
    return command + [str(path) for path in rtl_sources()] + [str(path) for path in sources]


def parse(text):
    """Count a bench's checks from its output; the bench is failed if it did not finish."""
    passed, failed, problems, unknown = 0, 0, [], None
    done = None
    for line in text.splitlines():
        match = RESULT.match(line)
        if match:
            if match.group(1) == "PASS":
                passed += 1
            else:
                failed += 1
                problems.append(match.group(2))
            continue
        match = DONE.match(line)
        if match:
            done = (int(match.group(1)), int(match.group(2)))
            continue
        match = UNKNOWN.match(line)
        if match:
            unknown = int(match.group(1))
    if done is None:
        failed += 1
        problems.append("bench did not finish")
    elif done != (passed, failed):
        failed += 1
        problems.append(f"bench counted {done[0]} passed, {done[1]} failed, the log shows {passed}, {failed}")
    return passed, failed, problems, unknown


def run_bench(name, build):
    """Compile and run one bench and return its counts."""
    binary = build / f"{name}.vvp"
    sources = EXTRA_SOURCES.get(name, []) + [ROOT / "tests" / "rtl" / f"{name}.sv"]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        return 0, 1, ["missing source: " + ", ".join(missing)], None, ""
    command = compile_command(name, sources, binary)
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        return 0, 1, ["compilation timed out"], None, ""
    if compiled.returncode != 0:
        return 0, 1, ["compilation failed: " + compiled.stderr.strip()], None, compiled.stderr
    try:
        ran = subprocess.run(["vvp", "-n", str(binary)] + PLUSARGS.get(name, []), capture_output=True,
                             text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        return 0, 1, ["simulation timed out"], None, ""
    log = ran.stdout + ran.stderr
    passed, failed, problems, unknown = parse(ran.stdout)
    if ran.returncode != 0:
        failed += 1
        problems.append(f"vvp exited with {ran.returncode}")
    return passed, failed, problems, unknown, log


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic testbenches in Icarus.")
    parser.add_argument("--build", default=str(ROOT / "build" / "rtl"), help="working folder")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    arguments = parser.parse_args(argv)

    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print("missing tool: " + ", ".join(missing), file=sys.stderr)
        print("0 passed, 1 failed")
        return 1

    build = Path(arguments.build)
    build.mkdir(parents=True, exist_ok=True)
    total_passed, total_failed = 0, 0
    for name in arguments.benches:
        passed, failed, problems, unknown, log = run_bench(name, build)
        (build / f"{name}.log").write_text(log)
        for problem in problems:
            print(f"FAIL {name}: {problem}")
        if unknown is not None:
            print(f"{name}: {unknown} unknown output bits")
        print(f"{name}: {passed} passed, {failed} failed")
        total_passed += passed
        total_failed += failed

    if total_passed == 0 and total_failed == 0:
        total_failed = 1
    print(f"{total_passed} passed, {total_failed} failed")
    return 0 if total_failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
