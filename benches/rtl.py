"""Icarus logic benches as figures for signoff: the closed-loop bench and the reset test."""

import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "rtl"))
import run  # noqa: E402


def loop_failures(workdir):
    """Failed checks of the closed-loop bench, or None when it did not run to its end."""
    passed, failed, problems, _, log = run.run_bench("loop_tb", workdir)
    (workdir / "loop_tb.log").write_text(log)
    for line in log.splitlines():
        if line.startswith(("INFO ", "FAIL ")):
            print(f"loop_tb: {line}", file=sys.stderr)
    finished = "DONE" in log and not any(problem.startswith(("compilation", "simulation", "bench",
                                                             "vvp", "missing"))
                                         for problem in problems)
    if not finished or passed + failed == 0:
        for problem in problems:
            print(f"rtl bench: loop_tb: {problem}", file=sys.stderr)
        return None
    return failed


def reset_unknowns(workdir):
    """Unknown output bits of the reset test, or None when any of its checks failed."""
    passed, failed, problems, unknown, log = run.run_bench("reset_tb", workdir)
    (workdir / "reset_tb.log").write_text(log)
    for problem in problems:
        print(f"rtl bench: reset_tb: {problem}", file=sys.stderr)
    if failed or unknown is None:
        return None
    return unknown


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rioma_rtl_"))
    workdir.mkdir(parents=True, exist_ok=True)
    failures = loop_failures(workdir)
    unknown = reset_unknowns(workdir)
    if failures is None or unknown is None:
        print("rtl bench: a logic bench did not run to its end or gave no count", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
