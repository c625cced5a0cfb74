#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ["units_tb", "ctrl_tb", "reset_tb", "loop_tb"]

# Closed-loop benches run around the model's plant and read the DCO tables in tests/cases.
PLANT = ROOT / "model" / "rioma_plant.sv"
EXTRA_SOURCES = {"loop_tb": [PLANT], "reset_tb": [PLANT]}
PLUSARGS = {bench: ["+cases=" + str(ROOT / "tests" / "cases")] for bench in ("loop_tb", "reset_tb")}
TIME_LIMIT = 600  # seconds a bench, a hang counts as a failure
MISSES = ROOT / "tests" / "rtl" / "listed_misses.txt"
CHECK_LISTS = {"loop_tb": ROOT / "tests" / "rtl" / "loop_checks.txt"}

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


class Counts(NamedTuple):
    passed: int
    failed: int        # every failed check that is not a listed miss, and every bench fault
    problems: list
    unknown: int
    missed: list       # listed checks that failed as listed
    mended: list       # listed checks that passed, so the list wants pruning


def listed_misses(path=None):
    """{bench: {check: reason}} from the list of checks that fail today and stay in."""
    path = path or MISSES
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split("|")]
        if len(fields) != 3 or not all(fields):
            raise ValueError(f"{path}:{number}: not 'bench | check | reason'")
        bench, check, reason = fields
        if check in misses.setdefault(bench, {}):
            raise ValueError(f"{path}:{number}: {check} is listed twice")
        misses[bench][check] = reason
    return misses


def expected_checks(path):
    """Names of the checks a bench must run, from its check list."""
    checks = [line.strip() for line in Path(path).read_text().splitlines()
              if line.strip() and not line.startswith("#")]
    if not checks:
        raise ValueError(f"{path}: no checks")
    twice = sorted({check for check in checks if checks.count(check) > 1})
    if twice:
        raise ValueError(f"{path}: listed twice: {twice[0]}")
    return checks


def parse(text, listed=None, subset=False, expected=None):
    """Count a bench's checks from its output; the bench is failed if it did not finish.

    A failed check named in listed is a listed miss and not a failure. A listed check that
    passes, or that never ran, is reported. A subset run may leave listed checks out, but
    none may run twice. With expected, a whole run must run each of those checks exactly
    once and no other.
    """
    listed = listed or {}
    ran = []
    passed, failed, problems, unknown = 0, 0, [], None
    missed, mended = [], []
    done = None
    for line in text.splitlines():
        match = RESULT.match(line)
        if match:
            check = match.group(2).split(": ")[0]
            ran.append(check)
            if match.group(1) == "PASS":
                passed += 1
                if check in listed:
                    mended.append(check)
            elif check in listed:
                missed.append(check)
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
    elif done != (passed, failed + len(missed)):
        problems.append(f"bench counted {done[0]} passed, {done[1]} failed, the log shows {passed}, "
                        f"{failed + len(missed)}")
        failed += 1
    if done is not None:
        for check in listed:
            runs = missed.count(check) + mended.count(check)
            if runs > 1 or runs == 0 and not subset:
                failed += 1
                problems.append(f"listed check ran {runs} times: {check}")
    if done is not None and expected is not None:
        for check in expected:
            runs = ran.count(check)
            if runs > 1 or runs == 0 and not subset:
                failed += 1
                problems.append(f"check ran {runs} times: {check}")
        for check in sorted(set(ran) - set(expected)):
            failed += 1
            problems.append(f"check not in the bench's list: {check}")
    return Counts(passed, failed, problems, unknown, missed, mended)


def run_bench(name, build, misses=None, only=None):
    """Compile and run one bench and return its counts and log.

    only runs the cases whose key begins with it, in the benches that read +only.
    """
    binary = build / f"{name}.vvp"
    sources = EXTRA_SOURCES.get(name, []) + [ROOT / "tests" / "rtl" / f"{name}.sv"]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        return Counts(0, 1, ["missing source: " + ", ".join(missing)], None, [], []), ""
    try:
        listed = (listed_misses() if misses is None else misses).get(name, {})
    except (OSError, ValueError) as error:
        return Counts(0, 1, [f"listed misses unreadable: {error}"], None, [], []), ""
    try:
        expected = expected_checks(CHECK_LISTS[name]) if name in CHECK_LISTS else None
    except (OSError, ValueError) as error:
        return Counts(0, 1, [f"check list unreadable: {error}"], None, [], []), ""
    command = compile_command(name, sources, binary)
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        return Counts(0, 1, ["compilation timed out"], None, [], []), ""
    if compiled.returncode != 0:
        return Counts(0, 1, ["compilation failed: " + compiled.stderr.strip()], None, [], []), compiled.stderr
    try:
        plusargs = PLUSARGS.get(name, []) + ([f"+only={only}"] if only else [])
        ran = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True,
                             text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        return Counts(0, 1, ["simulation timed out"], None, [], []), ""
    log = ran.stdout + ran.stderr
    counts = parse(ran.stdout, listed, subset=bool(only), expected=expected)
    if ran.returncode != 0:
        counts = counts._replace(failed=counts.failed + 1,
                                 problems=counts.problems + [f"vvp exited with {ran.returncode}"])
    return counts, log


def report(name, counts, misses):
    """Lines that tell a bench's misses, listed checks that pass and failures apart."""
    lines = [f"MISS {name}: {check}: listed, {misses[check]}" for check in counts.missed]
    lines += [f"MENDED {name}: {check}: a listed miss passes, so it comes off the list" for check in counts.mended]
    lines += [f"FAIL {name}: {problem}" for problem in counts.problems]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic testbenches in Icarus.")
    parser.add_argument("--build", default=str(ROOT / "build" / "rtl"), help="working folder")
    parser.add_argument("--only", help="run only the cases whose key begins with this (loop_tb)")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    arguments = parser.parse_args(argv)

    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print("missing tool: " + ", ".join(missing), file=sys.stderr)
        print("0 passed, 1 failed")
        return 1

    build = Path(arguments.build)
    build.mkdir(parents=True, exist_ok=True)
    try:
        misses = listed_misses()
    except (OSError, ValueError) as error:
        print(f"listed misses unreadable: {error}", file=sys.stderr)
        print("0 passed, 1 failed")
        return 1
    total_passed, total_failed, total_missed = 0, 0, 0
    for name in arguments.benches:
        counts, log = run_bench(name, build, misses, arguments.only)
        (build / f"{name}.log").write_text(log)
        for line in report(name, counts, misses.get(name, {})):
            print(line)
        if counts.unknown is not None:
            print(f"{name}: {counts.unknown} unknown output bits")
        print(f"{name}: {counts.passed} passed, {counts.failed} failed, {len(counts.missed)} listed misses")
        total_passed += counts.passed
        total_failed += counts.failed
        total_missed += len(counts.missed)

    if total_passed == 0 and total_failed == 0:
        total_failed = 1
    print(f"listed_misses = {total_missed}")
    print(f"{total_passed} passed, {total_failed} failed")
    return 0 if total_failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
