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
THREADS = "3"

# Stages by the prefix of the flow's log names
STAGES = (
    ("synthesis", ("1_",)),
    ("floorplan", ("2_",)),
    ("placement", ("3_",)),
    ("clock tree", ("4_",)),
    ("global routing", ("5_1_",)),
    ("detailed routing", ("5_2_",)),
    ("fill and final report", ("5_3_", "6_")),
)
ELAPSED = re.compile(r"Elapsed time: ([\d:.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+) ")
POWER_COLUMNS = ["Group", "Internal", "Switching", "Leakage", "Total"]


class ReportError(Exception):
    pass


# REPORT READERS

def route_iterations(text):
    """Violations after each iteration of the detailed router, from its log."""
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
    return counts


def route_violations(text):
    """Violations left by the last iteration of the detailed router's log."""
    return route_iterations(text)[-1]


def antenna_nets(text):
    """Nets over an antenna ratio in the check that ends the detailed router's log."""
    counts = []
    for line in text.splitlines():
        if "ANT-0002" not in line:
            continue
        match = re.search(r"Found (\d+) net violations\.\s*$", line)
        if not match:
            raise ReportError(f"unparsed antenna line: {line.strip()}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the route log holds no antenna check")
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


def logic_power_mw(text):
    """Total power (mW) of the one report_power table in the typical report."""
    lines = text.splitlines()
    headers = [number for number, line in enumerate(lines) if line.split()[:1] == ["Group"]]
    if not headers:
        raise ReportError("the typical report holds no power table")
    if len(headers) > 1:
        raise ReportError("the typical report holds more than one power table")
    start = headers[0]
    units = lines[start + 1] if start + 1 < len(lines) else ""
    if lines[start].split() != POWER_COLUMNS or not units.rstrip().endswith("Power (Watts)"):
        raise ReportError(f"unparsed power header: {lines[start].strip()}")
    for line in lines[start + 2:]:
        words = line.split()
        if words[:1] == ["Total"]:
            break
    else:
        raise ReportError("the power table has no total")
    if len(words) != 6 or words[5] != "100.0%":
        raise ReportError(f"unparsed power total: {line.strip()}")
    try:
        internal, switching, leakage, total = (float(word) for word in words[1:5])
    except ValueError:
        raise ReportError(f"unparsed power total: {line.strip()}") from None
    parts = (internal, switching, leakage, total)
    if not all(math.isfinite(value) and value >= 0 for value in parts) or total == 0:
        raise ReportError(f"unparsed power total: {line.strip()}")
    # Each column is rounded to three digits, so the parts add up to the total within 1 %.
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError(f"the power total is not the sum of its columns: {line.strip()}")
    return total * 1e3


def typical_cells(text):
    """Mapped cells at the typical view, without fill, taps, decaps and diodes."""
    counts = [line.split() for line in text.splitlines() if line.split()[:1] == ["cells"]]
    if len(counts) != 1:
        raise ReportError(f"the typical report holds {len(counts)} cell counts, not one")
    if len(counts[0]) != 2 or not counts[0][1].isdigit() or int(counts[0][1]) == 0:
        raise ReportError(f"unparsed cell count: {' '.join(counts[0])}")
    return int(counts[0][1])


def figures(route_log, timing_report, typical_report):
    """The bench's figures from the route log and the two reports, and the slacks of each corner."""
    violations = route_violations(route_log)
    slacks = corner_slacks(timing_report)
    worst = worst_slacks(slacks)
    return {
        "route_violations": violations,
        "antenna_nets": antenna_nets(route_log),
        "setup_slack_ns": worst["setup_slack_ns"][0],
        "hold_slack_ns": worst["hold_slack_ns"][0],
        "logic_power_mw": logic_power_mw(typical_report),
        "cells": typical_cells(typical_report),
    }, slacks


# STAGE TIMES

def elapsed_seconds(text):
    """Seconds of GNU time's elapsed field, [hours:]minutes:seconds."""
    fields = text.split(":")
    if len(fields) not in (2, 3):
        raise ValueError(text)
    seconds = 0.0
    for field in fields:
        seconds = seconds * 60 + float(field)
    return seconds


def log_times(text):
    """CPU and wall seconds of every timed command in one log, or None when none is timed."""
    cpu = wall = 0.0
    timed = False
    for line in text.splitlines():
        if "Elapsed time:" not in line:
            continue
        match = ELAPSED.search(line)
        try:
            if not match:
                raise ValueError(line)
            wall += elapsed_seconds(match.group(1))
            cpu += float(match.group(2)) + float(match.group(3))
        except ValueError:
            raise ReportError(f"unparsed time line: {line.strip()}") from None
        timed = True
    return (cpu, wall) if timed else None


def stage_times(logs):
    """CPU and wall seconds of each flow stage, from {log name: text} of the flow's logs."""
    times = {}
    for stage, prefixes in STAGES:
        cpu = wall = 0.0
        timed = False
        for name, text in logs.items():
            if not name.startswith(prefixes):
                continue
            seconds = log_times(text)
            if seconds is None:
                continue
            cpu += seconds[0]
            wall += seconds[1]
            timed = True
        if not timed:
            raise ReportError(f"no log of the {stage} stage holds a time")
        times[stage] = (cpu, wall)
    return times


def read_logs(folder):
    if not folder.is_dir():
        raise ReportError(f"missing log folder {folder}")
    return {path.stem: path.read_text(errors="replace") for path in sorted(folder.glob("*.log"))}


# FLOW RUN

def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(work):
    for name in STAGE_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    flow_home = Path(os.environ["FLOW_HOME"])
    environment = dict(os.environ, RIOMA_ROOT=str(ROOT), TMPDIR="/tmp", NUM_CORES=THREADS)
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
    for name in ("flow_timing.rpt", "flow_paths.rpt", "flow_typical.rpt"):
        (reports / name).unlink(missing_ok=True)
    command = ["openroad", "-no_init", "-no_splash", "-threads", THREADS, "-exit",
               str(ROOT / "flow" / "report.tcl")]
    with open(work / "report.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"the report session failed (exit {result.returncode}), see {work / 'report.log'}")
    return reports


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
        report_start = (child_cpu_seconds(), time.monotonic())
        reports = run_report(work)
        report_time = (child_cpu_seconds() - report_start[0], time.monotonic() - report_start[1])
        route_log = read_text(work / "logs" / RUN / "5_2_route.log")
        values, slacks = figures(route_log, read_text(reports / "flow_timing.rpt"),
                                 read_text(reports / "flow_typical.rpt"))
        iterations = route_iterations(route_log)
        times = stage_times(read_logs(work / "logs" / RUN))
    except (ReportError, OSError, KeyError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    times["report session"] = report_time
    cpu_minutes = child_cpu_seconds() / 60
    wall_minutes = (time.monotonic() - start) / 60

    print(f"flow bench: {'stage':<24}{'CPU min':>9}{'wall min':>10}", file=sys.stderr)
    for stage, (cpu, wall) in times.items():
        print(f"flow bench: {stage:<24}{cpu / 60:>9.2f}{wall / 60:>10.2f}", file=sys.stderr)
    print(f"flow bench: violations after each detailed-route iteration {' '.join(map(str, iterations))}",
          file=sys.stderr)
    for corner in CORNERS:
        print(f"flow bench: {corner} setup {slacks[corner]['setup_slack_ns']:.4f} ns, "
              f"hold {slacks[corner]['hold_slack_ns']:.4f} ns", file=sys.stderr)
    print(f"flow bench: {cpu_minutes:.2f} CPU-minutes, {wall_minutes:.2f} minutes of wall time", file=sys.stderr)
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"logic_power_mw = {values['logic_power_mw']:.3f}")
    print(f"cells = {values['cells']}")
    print(f"antenna_nets = {values['antenna_nets']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
