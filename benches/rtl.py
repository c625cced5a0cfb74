"""Icarus logic benches as figures for signoff: the closed-loop bench and the reset test."""

import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "rtl"))
import run  # noqa: E402


def loop_failures(workdir):
    """Failed checks of the closed-loop bench, or None when it did not run to its end.

    Returns (failures, listed misses, listed checks that pass). A listed miss fails today and
    stays in, and is counted apart from the failures.
    """
    counts, log = run.run_bench("loop_tb", workdir)
    (workdir / "loop_tb.log").write_text(log)
    for line in log.splitlines():
        if line.startswith(("INFO ", "FAIL ")):
            print(f"loop_tb: {line}", file=sys.stderr)
    try:
        misses = run.listed_misses().get("loop_tb", {})
    except (OSError, ValueError) as error:
        print(f"rtl bench: listed misses unreadable: {error}", file=sys.stderr)
        return None
    for line in run.report("loop_tb", counts, misses):
        print(f"rtl bench: {line}", file=sys.stderr)
    finished = "DONE" in log and not any(problem.startswith(("compilation", "simulation", "bench",
                                                             "vvp", "missing", "listed"))
                                         for problem in counts.problems)
    if not finished or counts.passed + counts.failed + len(counts.missed) == 0:
        for problem in counts.problems:
            print(f"rtl bench: loop_tb: {problem}", file=sys.stderr)
        return None
    return counts.failed, len(counts.missed), len(counts.mended)


def reset_unknowns(workdir):
    """Unknown output bits of the reset test, or None when any of its checks failed."""
    counts, log = run.run_bench("reset_tb", workdir)
    (workdir / "reset_tb.log").write_text(log)
    for problem in counts.problems:
        print(f"rtl bench: reset_tb: {problem}", file=sys.stderr)
    if counts.failed or counts.missed or counts.unknown is None:
        return None
    return counts.unknown


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rioma_rtl_"))
    workdir.mkdir(parents=True, exist_ok=True)
    loop = loop_failures(workdir)
    unknown = reset_unknowns(workdir)
    if loop is None or unknown is None:
        print("rtl bench: a logic bench did not run to its end or gave no count", file=sys.stderr)
        return 1
    failures, missed, mended = loop
    print(f"failures = {failures}")
    print(f"listed_misses = {missed}")
    print(f"listed_misses_passing = {mended}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
