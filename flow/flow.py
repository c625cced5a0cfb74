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
CLOCKS = ("ref", "ck_sd", "fb")
DOMAINS = CLOCKS + ("other",)
DOMAIN_GROUPS = ("flops", "tree", "logic")
TREE_FIELDS = ("buffers", "gates", "flops")
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
RUN = Path("sky130hd") / "rioma_ctrl" / "base"
THREADS = "3"
# Idle OpenMP threads sleep at once instead of spinning. On a loaded machine a spinning thread
# burns CPU time while the thread that it waits for is descheduled.
WAIT_POLICY = "PASSIVE"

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
ACTIVITY_SCOPE = "activity_tb/controller"
ACTIVITY_TIMES = ("enable_fs", "lock_fs", "end_fs")
# Power windows of the activity run, by the times that open and close them
WINDOWS = {"run": ("enable_fs", "end_fs"), "track": ("lock_fs", "end_fs")}
# The ΣΔ's toggling follows the fine level's fraction, so the activity runs step the reference by
# about a quarter of a fine LSB (one LSB is about 11.6 kHz of reference at tt) across a whole LSB.
REFERENCES_HZ = (100.0e6, 100.0029e6, 100.0058e6, 100.0087e6)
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


def slack_value(word, number, line):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"line {number} unparsed: {line.strip()}") from None
    # A slack this large means that no path was timed.
    if not math.isfinite(value) or abs(value) >= 1000:
        raise ReportError(f"line {number}: no timed path ({line.strip()})")
    return value


def timing_report(text):
    """Slacks (ns) of the timing report: {corner: {name: value}}, {corner: {clock: {name: value}}}.

    The report also counts the paths from ck_sd to ref, which must be none, because the
    constraints give that crossing no exception.
    """
    slacks = {}
    clocks = {}
    crossings = None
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
            clocks[corner] = {}
            continue
        if words[:3] == ["paths", "ck_sd", "ref"]:
            if len(words) != 4 or not words[3].isdigit():
                raise ReportError(f"line {number} unparsed: {line.strip()}")
            if crossings is not None:
                raise ReportError(f"line {number}: the crossing count twice")
            crossings = int(words[3])
            continue
        if corner is not None and words[0] == "clock" and len(words) == 6:
            clock = words[1]
            if clock not in CLOCKS or tuple(words[2::2]) != SLACKS:
                raise ReportError(f"line {number} unparsed: {line.strip()}")
            if clock in clocks[corner]:
                raise ReportError(f"line {number}: clock {clock} twice at {corner}")
            clocks[corner][clock] = {name: slack_value(word, number, line)
                                     for name, word in zip(SLACKS, words[3::2])}
            continue
        if corner is None or len(words) != 2 or words[0] not in SLACKS:
            raise ReportError(f"line {number} unparsed: {line.strip()}")
        if words[0] in slacks[corner]:
            raise ReportError(f"line {number}: {words[0]} twice at {corner}")
        slacks[corner][words[0]] = slack_value(words[1], number, line)
    for corner in CORNERS:
        if corner not in slacks:
            raise ReportError(f"the timing report has no {corner} corner")
        for name in SLACKS:
            if name not in slacks[corner]:
                raise ReportError(f"the timing report has no {name} at {corner}")
        for clock in CLOCKS:
            if clock not in clocks[corner]:
                raise ReportError(f"the timing report has no clock {clock} at {corner}")
    if crossings is None:
        raise ReportError("the timing report has no count of paths from ck_sd to ref")
    if crossings:
        raise ReportError(f"{crossings} paths run from ck_sd to ref, which the constraints do not cover")
    return slacks, clocks


def corner_slacks(text):
    """Setup and hold slack (ns) of each corner of the timing report, as {corner: {name: value}}."""
    return timing_report(text)[0]


def clock_slacks(text):
    """Worst setup and hold slack (ns) of the paths that each clock captures, over both corners."""
    clocks = timing_report(text)[1]
    return {clock: {name: min(clocks[corner][clock][name] for corner in CORNERS) for name in SLACKS}
            for clock in CLOCKS}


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


def power_groups(text):
    """Total power (mW) of each group of the one report_power table in a report."""
    logic_power_mw(text)
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.split()[:1] == ["Group"])
    groups = {}
    for line in lines[start + 3:]:
        words = line.split()
        if words[:1] == ["Total"]:
            break
        if not words or set(line.strip()) == {"-"}:
            continue
        try:
            groups[words[0]] = float(words[4]) * 1e3
        except (IndexError, ValueError):
            raise ReportError(f"unparsed power group: {line.strip()}") from None
    return groups


def annotated_pins(text):
    """Pins that took their activity from the VCD, from report_activity_annotation -report_unannotated.

    The simulated netlist has no antenna diodes, so their pins alone may go without. A diode draws
    no power of its own, and the switching of its net is the driver's.
    """
    counts = {}
    unannotated = []
    listing = False
    for line in text.splitlines():
        words = line.split()
        if words == ["Unannotated", "pins:"]:
            listing = True
            continue
        if listing and len(words) == 1 and "/" in words[0]:
            unannotated.append(words[0])
            continue
        listing = False
        if len(words) == 2 and words[0] in ("vcd", "unannotated"):
            if not words[1].isdigit():
                raise ReportError(f"unparsed annotation line: {line.strip()}")
            if words[0] in counts:
                raise ReportError(f"the annotation report holds {words[0]} twice")
            counts[words[0]] = int(words[1])
    if "vcd" not in counts or "unannotated" not in counts:
        raise ReportError("the power report holds no activity annotation")
    if counts["vcd"] == 0:
        raise ReportError("no pin took its activity from the VCD")
    if len(unannotated) != counts["unannotated"]:
        raise ReportError(f"the annotation report lists {len(unannotated)} unannotated pins, "
                          f"not {counts['unannotated']}")
    others = [pin for pin in unannotated if not pin.endswith("/DIODE")]
    if others:
        raise ReportError(f"{len(others)} pins have no activity from the VCD, {others[0]} first")
    return counts["vcd"]


def clock_trees(text):
    """Buffers and inverters, clock gates and flip-flops of each clock's tree, from the typical report."""
    trees = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["clock_tree"]:
            continue
        if (len(words) != 8 or words[1] not in CLOCKS or tuple(words[2::2]) != TREE_FIELDS
                or not all(word.isdigit() for word in words[3::2])):
            raise ReportError(f"unparsed clock tree line: {line.strip()}")
        if words[1] in trees:
            raise ReportError(f"the typical report holds the tree of {words[1]} twice")
        trees[words[1]] = {name: int(word) for name, word in zip(TREE_FIELDS, words[3::2])}
    for clock in CLOCKS:
        if clock not in trees:
            raise ReportError(f"the typical report holds no tree of {clock}")
    if trees["ref"]["flops"] == 0 or trees["ck_sd"]["flops"] == 0:
        raise ReportError("a clock tree reaches no flip-flop")
    return trees


def domain_power(text):
    """Power (mW) of each clock domain by group, {domain: {group: value}}, from a power report.

    The table must hold every domain once, and its cells must add up to the report's total
    within 1 %, so that no cell is left out or counted twice.
    """
    total = logic_power_mw(text)
    lines = text.splitlines()
    titles = [number for number, line in enumerate(lines) if line.strip() == "Power by clock domain (Watts)"]
    if len(titles) != 1:
        raise ReportError(f"the power report holds {len(titles)} tables by clock domain, not one")
    start = titles[0]
    if start + 1 >= len(lines) or lines[start + 1].split() != ["domain", *DOMAIN_GROUPS]:
        raise ReportError("unparsed header of the table by clock domain")
    table = {}
    for line in lines[start + 2:start + 2 + len(DOMAINS)]:
        words = line.split()
        if len(words) != 1 + len(DOMAIN_GROUPS) or words[0] not in DOMAINS or words[0] in table:
            raise ReportError(f"unparsed domain line: {line.strip()}")
        try:
            values = [float(word) * 1e3 for word in words[1:]]
        except ValueError:
            raise ReportError(f"unparsed domain line: {line.strip()}") from None
        # Leakage of fill and decap cells can come out a hair below zero.
        if not all(math.isfinite(value) and value > -1e-6 for value in values):
            raise ReportError(f"unparsed domain line: {line.strip()}")
        table[words[0]] = dict(zip(DOMAIN_GROUPS, values))
    if len(table) != len(DOMAINS):
        raise ReportError("the table by clock domain is cut short")
    summed = sum(sum(groups.values()) for groups in table.values())
    if abs(summed - total) > 0.01 * total:
        raise ReportError(f"the table by clock domain adds up to {summed:.3f} mW, not the total {total:.3f} mW")
    return table


def typical_cells(text):
    """Mapped cells at the typical view, without fill, taps, decaps and diodes."""
    counts = [line.split() for line in text.splitlines() if line.split()[:1] == ["cells"]]
    if len(counts) != 1:
        raise ReportError(f"the typical report holds {len(counts)} cell counts, not one")
    if len(counts[0]) != 2 or not counts[0][1].isdigit() or int(counts[0][1]) == 0:
        raise ReportError(f"unparsed cell count: {' '.join(counts[0])}")
    return int(counts[0][1])


def figures(route_log, timing_report, typical_report, power_reports):
    """The bench's figures from the route log and the reports, and the slacks of each corner.

    power_reports holds the report of each power window with simulated activity, keyed by
    (window, reference in Hz), and the row's figure is the largest of them. Its split by clock
    domain goes with it, and the vectorless estimate of the typical report beside it.
    """
    violations = route_violations(route_log)
    slacks = corner_slacks(timing_report)
    worst = worst_slacks(slacks)
    clocks = clock_slacks(timing_report)
    trees = clock_trees(typical_report)
    powers = {}
    for key, text in power_reports.items():
        annotated_pins(text)
        powers[key] = logic_power_mw(text)
    for window in WINDOWS:
        if not any(key[0] == window for key in powers):
            raise ReportError(f"no power report of the {window} window")
    worst_key = max(powers, key=powers.get)
    domains = domain_power(power_reports[worst_key])
    values = {
        "route_violations": violations,
        "antenna_nets": antenna_nets(route_log),
        "setup_slack_ns": worst["setup_slack_ns"][0],
        "hold_slack_ns": worst["hold_slack_ns"][0],
        "logic_power_mw": powers[worst_key],
        "logic_power_track_mw": max(value for key, value in powers.items() if key[0] == "track"),
        "logic_power_run_mw": max(value for key, value in powers.items() if key[0] == "run"),
        "logic_power_vectorless_mw": logic_power_mw(typical_report),
        "logic_power_worst_reference_mhz": worst_key[1] / 1e6,
        "cells": typical_cells(typical_report),
    }
    for clock in CLOCKS:
        for name in SLACKS:
            values[name.replace("_ns", f"_{clock}_ns")] = clocks[clock][name]
    for clock in CLOCKS:
        values[f"clock_buffers_{clock}"] = trees[clock]["buffers"]
        values[f"clock_gates_{clock}"] = trees[clock]["gates"]
    for domain in CLOCKS:
        values[f"logic_power_{domain}_mw"] = sum(domains[domain].values())
    for group in DOMAIN_GROUPS:
        values[f"logic_power_{group}_mw"] = sum(domains[domain][group] for domain in DOMAINS)
    for clock in CLOCKS:
        values[f"clock_tree_power_{clock}_mw"] = domains[clock]["tree"]
    return values, slacks


# ACTIVITY

def activity_times(text):
    """Enable, lock and end times (fs) that the activity run prints."""
    times = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ACTIVITY_TIMES:
            continue
        if len(words) != 2 or not words[1].isdigit():
            raise ReportError(f"unparsed activity time: {line.strip()}")
        if words[0] in times:
            raise ReportError(f"the activity run prints {words[0]} twice")
        times[words[0]] = int(words[1])
    for name in ACTIVITY_TIMES:
        if name not in times:
            raise ReportError(f"the activity run prints no {name}")
    if not times["enable_fs"] < times["lock_fs"] < times["end_fs"]:
        raise ReportError("the activity run's times are out of order")
    return times


def vcd_time(line, number, time):
    """Time of a VCD timestamp line, which must not run back from time."""
    word = line.strip()
    if not word[1:].isdigit():
        raise ReportError(f"VCD line {number} unparsed: {word}")
    now = int(word[1:])
    if time is not None and now < time:
        raise ReportError(f"VCD line {number}: time runs back")
    return now


def vcd_command(line, number):
    """Checks a VCD line that starts with $, which may only end or open a block of values."""
    word = line.strip()
    comment = word.startswith("$comment") and word.endswith("$end")
    if word not in ("$dumpvars", "$dumpall", "$end") and not comment:
        raise ReportError(f"VCD line {number} unparsed: {word}")


def vcd_window(lines, start, end):
    """Lines of a VCD from start to end (in its time unit), opening with every value at start.

    Values ahead of the window are read to know the state at its start. Inside the window only the
    times and commands are checked, and OpenSTA's reader parses the rest.
    """
    if not 0 <= start < end:
        raise ReportError(f"empty VCD window {start} to {end}")
    numbered = enumerate(lines, 1)
    for number, line in numbered:
        yield line
        if "$enddefinitions" in line:
            break
    else:
        raise ReportError("the VCD has no end of definitions")

    # STATE AT THE START
    values = {}
    time = None
    for number, line in numbered:
        first = line[:1]
        if first == "#":
            now = vcd_time(line, number, time)
            if now > start:
                break
            time = now
        elif first == "$":
            vcd_command(line, number)
        elif first in ("b", "B", "r", "R"):
            fields = line.split()
            if len(fields) != 2:
                raise ReportError(f"VCD line {number} unparsed: {line.strip()}")
            if time is None:
                raise ReportError(f"VCD line {number}: a value before the first time")
            values[fields[1]] = line.strip()
        elif first and first in "01xXzZ" and len(line.strip()) > 1:
            if time is None:
                raise ReportError(f"VCD line {number}: a value before the first time")
            values[line[1:].strip()] = line.strip()
        elif line.strip():
            raise ReportError(f"VCD line {number} unparsed: {line.strip()}")
    else:
        raise ReportError("the VCD ends before the window closes")
    if time is None:
        raise ReportError("the VCD begins after the window opens")
    yield f"#{start}\n$dumpvars\n"
    yield from (value + "\n" for value in values.values())
    yield "$end\n"

    # CHANGES IN THE WINDOW
    time = now
    if now > end:
        yield f"#{end}\n"
        return
    yield line
    for number, line in numbered:
        first = line[:1]
        if first == "#":
            now = vcd_time(line, number, time)
            if now > end:
                break
            time = now
        elif first == "$":
            vcd_command(line, number)
        yield line
    else:
        if time < end:
            raise ReportError("the VCD ends before the window closes")
    if time != end:
        yield f"#{end}\n"


def cell_models():
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def run_activity(work, reference_hz, name):
    """Simulates the routed netlist around the plant and cuts its VCD into the power windows."""
    folder = work / "activity" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist = work / "results" / RUN / "6_final.v"
    package = ROOT / "rtl" / "rioma_pkg.sv"
    sources = cell_models() + [netlist, package, ROOT / "model" / "rioma_plant.sv",
                               ROOT / "flow" / "activity_tb.sv"]
    for path in sources:
        if not path.is_file():
            raise ReportError(f"missing simulation source {path}")

    # Flip-flops switch 1 ns after their clock and gates at once, so that the clock tree's
    # zero-delay buffers cannot race the data.
    binary = folder / "activity.vvp"
    compile_command = ["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                       "-o", str(binary), "-s", "activity_tb"] + [str(path) for path in sources]
    dump = folder / "activity.vcd"
    run_command = ["vvp", "-n", str(binary), f"+cases={ROOT / 'tests' / 'cases'}", f"+dump={dump}",
                   f"+f_ref_hz={reference_hz:.1f}"]
    with open(folder / "activity.log", "w") as log:
        for command in (compile_command, run_command):
            result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                    text=True)
            log.write(result.stdout)
            if result.returncode != 0 or "FATAL" in result.stdout:
                raise ReportError(f"the activity run failed (exit {result.returncode}), "
                                  f"see {folder / 'activity.log'}")
    times = activity_times(result.stdout)

    paths = {}
    for window, (opening, closing) in WINDOWS.items():
        paths[window] = folder / f"{window}.vcd"
        with open(dump) as source, open(paths[window], "w") as target:
            target.writelines(vcd_window(source, times[opening], times[closing]))
    dump.unlink()
    return times, paths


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
    environment = dict(os.environ, RIOMA_ROOT=str(ROOT), TMPDIR="/tmp", NUM_CORES=THREADS,
                       OMP_WAIT_POLICY=WAIT_POLICY)
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"the flow failed (exit {result.returncode}), see {work / 'flow.log'}")


def power_report_path(reports, key):
    window, reference_hz = key
    return reports / f"flow_power_{window}_{reference_hz / 1e6:.4f}.rpt"


def run_report(work, activity):
    results = work / "results" / RUN
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise ReportError(f"the flow left no {name}")
    reports = work / "reports" / RUN
    environment = dict(os.environ,
                       OMP_WAIT_POLICY=WAIT_POLICY,
                       RESULTS=str(results),
                       LIBERTY=str(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"),
                       SDC=str(ROOT / "flow" / "rioma_ctrl.sdc"),
                       TIMING_REPORT=str(reports / "flow_timing.rpt"),
                       PATH_REPORT=str(reports / "flow_paths.rpt"),
                       TYPICAL_REPORT=str(reports / "flow_typical.rpt"),
                       ACTIVITY_SCOPE=ACTIVITY_SCOPE,
                       POWER_RUNS=" ".join(f"{path} {power_report_path(reports, key)}"
                                           for key, path in activity.items()))
    for name in ("flow_timing.rpt", "flow_paths.rpt", "flow_typical.rpt"):
        (reports / name).unlink(missing_ok=True)
    for key in activity:
        power_report_path(reports, key).unlink(missing_ok=True)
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
        activity_start = (child_cpu_seconds(), time.monotonic())
        activity, vcds = {}, {}
        for index, reference_hz in enumerate(REFERENCES_HZ):
            activity[reference_hz], paths = run_activity(work, reference_hz, f"reference{index}")
            vcds.update({(window, reference_hz): path for window, path in paths.items()})
        activity_time = (child_cpu_seconds() - activity_start[0], time.monotonic() - activity_start[1])
        report_start = (child_cpu_seconds(), time.monotonic())
        reports = run_report(work, vcds)
        report_time = (child_cpu_seconds() - report_start[0], time.monotonic() - report_start[1])
        route_log = read_text(work / "logs" / RUN / "5_2_route.log")
        power_reports = {key: read_text(power_report_path(reports, key)) for key in vcds}
        values, slacks = figures(route_log, read_text(reports / "flow_timing.rpt"),
                                 read_text(reports / "flow_typical.rpt"), power_reports)
        groups = {window: power_groups(text) for window, text in power_reports.items()}
        domains = {window: domain_power(text) for window, text in power_reports.items()}
        iterations = route_iterations(route_log)
        times = stage_times(read_logs(work / "logs" / RUN))
    except (ReportError, OSError, KeyError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    times["activity run"] = activity_time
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
    period_fs = 10_000_000
    for reference_hz, times in activity.items():
        print(f"flow bench: activity run at {reference_hz / 1e6:.4f} MHz, lock "
              f"{(times['lock_fs'] - times['enable_fs']) // period_fs} cycles after enable, end "
              f"{(times['end_fs'] - times['lock_fs']) // period_fs} cycles after lock", file=sys.stderr)
    for (window, reference_hz), power in groups.items():
        parts = ", ".join(f"{group} {value:.3f}" for group, value in power.items() if value > 0)
        print(f"flow bench: {window} window at {reference_hz / 1e6:.4f} MHz, power by group (mW): {parts}",
              file=sys.stderr)
    for (window, reference_hz), table in domains.items():
        parts = "; ".join(f"{domain} " + ", ".join(f"{group} {value:.3f}" for group, value in groups.items())
                          for domain, groups in table.items())
        print(f"flow bench: {window} window at {reference_hz / 1e6:.4f} MHz, power by domain (mW): {parts}",
              file=sys.stderr)
    print(f"flow bench: {cpu_minutes:.2f} CPU-minutes, {wall_minutes:.2f} minutes of wall time", file=sys.stderr)
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.endswith("_ns") or name.endswith("_mhz"):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
