#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TIME_LIMIT = 600
LATCH_CELLS = "t:$_DLATCH* t:$_SR_* t:$dlatch* t:$sr"

CHECK_CLEAN = re.compile(r"^Found and reported 0 problems\.$", re.MULTILINE)
CELLS = re.compile(r"^\s*(\d+) cells$", re.MULTILINE)


def rtl_sources():
    package = ROOT / "rtl" / "rioma_pkg.sv"
    return [package] + sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)


def script(sources, top):
    files = " ".join(str(path) for path in sources)
    return (f"read_slang {files}; synth -top {top}; check -assert; "
            f"select -assert-none {LATCH_CELLS}; stat")


def judge(returncode, log, top):
    """Cell count of a clean synthesis, or the reason why it is not clean."""
    if returncode != 0:
        errors = [line for line in log.splitlines() if line.startswith("ERROR")]
        return None, errors[-1] if errors else f"yosys exited with {returncode}"
    if not CHECK_CLEAN.search(log):
        return None, "no clean report from check"
    section = log.rfind(f"=== {top} ===")
    if section < 0:
        return None, f"no statistics section for {top}"
    cells = CELLS.search(log, section)
    if cells is None:
        return None, "no cell count in the statistics"
    return int(cells.group(1)), None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesise the logic with yosys and fail on a "
                                                 "latch or a multiple driver.")
    parser.add_argument("--top", default="rioma_ctrl")
    parser.add_argument("--budget", type=int, help="most generic cells allowed")
    parser.add_argument("sources", nargs="*", type=Path)
    arguments = parser.parse_args(argv)

    if shutil.which("yosys") is None:
        print("synth-check: yosys is missing", file=sys.stderr)
        return 1
    sources = arguments.sources or rtl_sources()
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        print("synth-check: missing source " + ", ".join(missing), file=sys.stderr)
        return 1

    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        ran = subprocess.run(["yosys", "-p", script(sources, arguments.top)], capture_output=True,
                             text=True, timeout=TIME_LIMIT, env=environment)
    except subprocess.TimeoutExpired:
        print("synth-check: yosys timed out", file=sys.stderr)
        return 1
    cells, problem = judge(ran.returncode, ran.stdout + ran.stderr, arguments.top)
    if problem:
        print(f"synth-check: {arguments.top}: {problem}", file=sys.stderr)
        return 1
    print(f"synth-check: {arguments.top}: {cells} cells, no latch, no multiple driver")
    if arguments.budget is not None and cells > arguments.budget:
        print(f"synth-check: {arguments.top}: {cells} cells, over the budget of {arguments.budget}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
