import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
RUN = Path("sky130hd") / "rioma_ctrl" / "base"


class ReportError(Exception):
    pass


# REPORT READERS

def route_violations(text):
    """Violations left by the last iteration of the detailed router's log."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = re.search(r"Number of violations = (\d+)\.?\s*$", line)
        if not match:
            raise ReportError(f"unparsed route line: {line.strip()}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the route log holds no violation count")
    # A failed step leaves its log in place, with the counts of the passes that ended.
    for line in text.splitlines():
        if line.startswith(("[ERROR", "Error:")):
            raise ReportError(f"the route log holds an error: {line.strip()}")
    if not re.search(r"Complete detail routing", text):
        raise ReportError("the route log does not reach the end of detailed routing")
    return counts[-1]


def corner_slacks(text):
    """Setup and hold slack (ns) of each corner of the timing report, as {corner: {name: value}}."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "corner" and len(words) == 2:
            corner = words[1]
            if corner not in CORNERS:
                raise ReportError(f"line {number}: unknown corner {corner}")
            if corner in slacks:
                raise ReportError(f"line {number}: corner {corner} twice")
            slacks[corner] = {}
            continue
        if corner is None or len(words) != 2 or words[0] not in SLACKS:
            raise ReportError(f"line {number} unparsed: {line.strip()}")
        try:
            value = float(words[1])
        except ValueError:
            raise ReportError(f"line {number} unparsed: {line.strip()}") from None
        # A slack this large means that no path was timed.
        if not math.isfinite(value) or abs(value) >= 1000:
            raise ReportError(f"line {number}: no timed path ({line.strip()})")
        if words[0] in slacks[corner]:
            raise ReportError(f"line {number}: {words[0]} twice at {corner}")
        slacks[corner][words[0]] = value
    for corner in CORNERS:
        if corner not in slacks:
            raise ReportError(f"the timing report has no {corner} corner")
        for name in SLACKS:
            if name not in slacks[corner]:
                raise ReportError(f"the timing report has no {name} at {corner}")
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners, with the corner of each."""
    worst = {}
    for name in SLACKS:
        corner = min(CORNERS, key=lambda corner: slacks[corner][name])
        worst[name] = (slacks[corner][name], corner)
    return worst


def figures(route_log, timing_report):
    """The bench's three figures from the route log and the timing report."""
    violations = route_violations(route_log)
    worst = worst_slacks(corner_slacks(timing_report))
    return {
        "route_violations": violations,
        "setup_slack_ns": worst["setup_slack_ns"][0],
        "hold_slack_ns": worst["hold_slack_ns"][0],
    }, worst


# FLOW RUN

def run_flow(work):
    for name in STAGE_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    flow_home = Path(os.environ["FLOW_HOME"])
    environment = dict(os.environ, RIOMA_ROOT=str(ROOT), TMPDIR="/tmp", NUM_CORES="4")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"the flow failed (exit {result.returncode}), see {work / 'flow.log'}")


def run_report(work):
    results = work / "results" / RUN
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise ReportError(f"the flow left no {name}")
    reports = work / "reports" / RUN
    environment = dict(os.environ,
                       RESULTS=str(results),
                       LIBERTY=str(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"),
                       SDC=str(ROOT / "flow" / "rioma_ctrl.sdc"),
                       TIMING_REPORT=str(reports / "flow_timing.rpt"),
                       PATH_REPORT=str(reports / "flow_paths.rpt"),
                       TYPICAL_REPORT=str(reports / "flow_typical.rpt"))
    (reports / "flow_paths.rpt").unlink(missing_ok=True)
    command = ["openroad", "-no_init", "-no_splash", "-threads", "4", "-exit",
               str(ROOT / "flow" / "report.tcl")]
    with open(work / "report.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"the report session failed (exit {result.returncode}), see {work / 'report.log'}")
    return reports / "flow_timing.rpt"


def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()
    work = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        run_flow(work)
        timing_report = run_report(work)
        values, worst = figures(read_text(work / "logs" / RUN / "5_2_route.log"), read_text(timing_report))
    except (ReportError, OSError, KeyError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    wall_minutes = (time.monotonic() - start) / 60

    for name in SLACKS:
        value, corner = worst[name]
        print(f"flow bench: worst {name} {value:.4f} at {corner}", file=sys.stderr)
    print(f"flow bench: {cpu_minutes:.2f} CPU-minutes, {wall_minutes:.2f} minutes of wall time", file=sys.stderr)
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
