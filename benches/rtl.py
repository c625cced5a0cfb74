"""Icarus reset test of the loop logic, as figures for signoff."""

import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "rtl"))
import run  # noqa: E402


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rioma_rtl_"))
    workdir.mkdir(parents=True, exist_ok=True)
    passed, failed, problems, unknown, log = run.run_bench("reset_tb", workdir)
    (workdir / "reset_tb.log").write_text(log)
    for problem in problems:
        print(f"rtl bench: {problem}", file=sys.stderr)
    if failed or unknown is None:
        print(f"rtl bench: the reset test failed ({failed} checks) or gave no count", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
