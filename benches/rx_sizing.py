#!/usr/bin/env python3
"""Receiver sizing by design-space sub-sampling: grid, interpolation and pick."""

import argparse
import csv
import glob
import itertools
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.interpolate import RegularGridInterpolator

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402
from spice import check_plain, run_ngspice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "rx_sizing")

# FACTORS
# Finger counts before sizing, from which every factor scales its devices' m. The load follows
# the tail to hold its overdrive and the first stage's output level, and the mirror follows
# the copy.
FACTORS = {
    "tail": {"xtail": 62, "xload_p": 21, "xload_n": 21},
    "copy": {"xcopy_p": 16, "xcopy_n": 16, "xmirror_in": 16, "xmirror_out": 16},
    "buffer": {"xbuf_n": 5, "xbuf_p": 5},
    "out_band": {"xout_band": 1},
}
NAMES = list(FACTORS)

# The degeneration resistors widen with the copy factor so that their drop holds.
WIDTHS = {"copy": {"xdegen_in": 2.0, "xdegen_out": 2.0}}

LEVELS = {
    "tail": [0.85, 1.0, 1.15],
    "copy": [1.0, 1.4, 1.8],
    "buffer": [1.4, 2.0, 2.6],
    "out_band": [1.0, 2.5, 4.0],
}

# CORNERS
# The rx bench's three corners and the two crossings, as signoff sim options.
CORNERS = {
    "tt": ["--corner", "tt"],
    "slow": ["--corner", "slow"],
    "fast": ["--corner", "fast"],
    "slow_cold": ["--corner", "slow", "--at", "temp=-40"],
    "fast_hot": ["--corner", "fast", "--at", "temp=125", "--at", "vdd=1.71"],
}

TARGET_FS = 250.0
FIGURES = ["jitter_fs", "jitter_fall_fs", "power_mw", "slope_v_per_ns", "noise_uv", "threshold_mv", "delay_ps"]
WORKERS = 5


class SizingError(Exception):
    pass


# NETLIST

def scale_rx(text, factors, counts=None):
    """Return the rx subcircuit with each named device's m set from its base count and factor.

    Whole finger counts, where given, take the place of the scaled ones.
    """
    scaled = {}
    for name, devices in FACTORS.items():
        for device, base in devices.items():
            scaled[device] = base * factors[name]
    counts = {**scaled, **(counts or {})}
    widths = {}
    for name, devices in WIDTHS.items():
        for device, base in devices.items():
            widths[device] = round(base * factors[name], 2)
    lines = []
    seen = set()
    for line in text.splitlines():
        device = line.split()[0].lower() if line.split() else ""
        code = line.partition(";")[0].rstrip()
        if device in counts:
            line = re.sub(r"\s+m=\S+", "", code) + f" m={counts[device]:.6g}"
            seen.add(device)
        elif device in widths:
            line = re.sub(r"\bw=\S+", f"w={widths[device]:.6g}", code)
            seen.add(device)
        lines.append(line)
    missing = (set(counts) | set(widths)) - seen
    if missing:
        raise SizingError(f"rx.spice has no device {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def finger_counts(factors):
    """Whole finger counts nearest to the factors, and the factors they really give."""
    counts = {}
    actual = {}
    for name, devices in FACTORS.items():
        first = next(iter(devices))
        for device, base in devices.items():
            counts[device] = max(1, int(round(base * factors[name])))
        actual[name] = counts[first] / devices[first]
    return counts, actual


# DECKS

def corner_header(corner):
    """Header of signoff's own run at this corner, up to its cells include."""
    deck = os.path.join(OUT, "headers", corner, "spec", "rx", "*", "run.sp")
    found = glob.glob(deck)
    if len(found) != 1:
        raise SizingError(f"no single signoff run for corner {corner} ({deck})")
    text = open(found[0]).read()
    marker = ".include cells.spice"
    if marker not in text:
        raise SizingError(f"{found[0]} does not include its cells")
    spiceinit = os.path.join(os.path.dirname(found[0]), "..", "..", "..", "spice", ".spiceinit")
    return text[:text.index(marker)], os.path.normpath(spiceinit), os.path.dirname(found[0])


def bench_body():
    """The rx bench without its title line and the cell includes that the run folder supplies."""
    lines = open(os.path.join(ROOT, "benches", "rx.sp")).read().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower().startswith(".include"):
            path = line.split()[1]
            if path == "circuits/bias.spice":
                continue
            line = f".include {os.path.join(ROOT, path)}"
        body.append(line)
    return "\n".join(body) + "\n"


def deck_texts(corner, factors, counts=None):
    header, spiceinit, _ = corner_header(corner)
    circuits = os.path.join(ROOT, "circuits")
    cells = open(os.path.join(circuits, "bias.spice")).read()
    cells += scale_rx(open(os.path.join(circuits, "rx.spice")).read(), factors, counts)
    cells += open(os.path.join(circuits, "bbpd.spice")).read()
    return cells, header + ".include cells.spice\n" + bench_body(), spiceinit


def write_run(folder, corner, factors, counts=None):
    cells, deck, spiceinit = deck_texts(corner, factors, counts)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    return os.path.join(folder, "run.sp")


def finished_run(folder, corner, factors, counts=None):
    """Figures of an earlier run in folder of exactly this deck, or None."""
    try:
        cells, deck, _ = deck_texts(corner, factors, counts)
        if open(os.path.join(folder, "cells.spice")).read() != cells:
            return None
        if open(os.path.join(folder, "run.sp")).read() != deck:
            return None
        log = open(os.path.join(folder, "run.log")).read()
        check_plain(log)
    except (OSError, MeasureError):
        return None
    figures = parse_figures(log)
    return figures if all(name in figures for name in FIGURES) else None


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    return figures


def simulate(folder, corner, factors, counts=None, resume=False):
    """One rx deck at one corner and point. A failed run returns None for every figure."""
    row = {"corner": corner, **{name: factors[name] for name in NAMES}}
    earlier = finished_run(folder, corner, factors, counts) if resume else None
    if earlier:
        row.update({name: earlier[name] for name in FIGURES})
        row.update({"status": "ok", "seconds": float("nan")})
        return row
    deck = write_run(folder, corner, factors, counts)
    log = os.path.join(folder, "run.log")
    begin = time.time()
    try:
        run_ngspice(deck, log)
        figures = parse_figures(open(log).read())
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise MeasureError(f"{log} has no {', '.join(missing)}")
        status = "ok"
    except MeasureError as error:
        figures = {}
        status = f"failed: {error}"
    row.update({name: figures.get(name) for name in FIGURES})
    row["status"] = status
    row["seconds"] = round(time.time() - begin, 1)
    return row


def run_points(points, tag, counts=None, resume=False):
    """Every point at every corner, WORKERS runs at a time, one folder each."""
    jobs = []
    for index, factors in enumerate(points):
        for corner in CORNERS:
            jobs.append((os.path.join(OUT, tag, corner, f"point{index:03d}"), corner, factors, counts, resume))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(lambda job: simulate(*job), jobs))
    return rows


# GRID FILES

def write_grid(path, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# written by benches/rx_sizing.py from rx bench decks (schematic)\n")
        writer = csv.DictWriter(handle, ["corner"] + NAMES + FIGURES + ["status", "seconds"])
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


def read_grid(path):
    """Rows of a grid file. A missing file, column or unparsed value fails."""
    if not os.path.exists(path):
        raise SizingError(f"no grid file {path}")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    needed = ["corner"] + NAMES + ["jitter_fs", "power_mw", "status"]
    if reader.fieldnames is None or any(name not in reader.fieldnames for name in needed):
        raise SizingError(f"{path} lacks a column of {needed}")
    rows = []
    for number, row in enumerate(reader, start=2):
        try:
            parsed = {"corner": row["corner"], "status": row["status"]}
            for name in NAMES:
                parsed[name] = float(row[name])
            for name in ("jitter_fs", "power_mw"):
                parsed[name] = float(row[name]) if row["status"] == "ok" else float("nan")
        except (TypeError, ValueError) as error:
            raise SizingError(f"{path} line {number} is garbled: {error}") from error
        if row["status"] == "ok" and not all(np.isfinite([parsed["jitter_fs"], parsed["power_mw"]])):
            raise SizingError(f"{path} line {number} has no figures")
        rows.append(parsed)
    if not rows:
        raise SizingError(f"{path} holds no runs")
    return rows


# INTERPOLATION

def grid_arrays(rows, corners):
    """Axes and, for every corner, arrays of jitter, power and run status over the full grid."""
    axes = [sorted({row[name] for row in rows}) for name in NAMES]
    shape = tuple(len(axis) for axis in axes)
    arrays = {}
    for corner in corners:
        jitter = np.full(shape, np.nan)
        power = np.full(shape, np.nan)
        done = np.zeros(shape, dtype=bool)
        for row in rows:
            if row["corner"] != corner:
                continue
            index = tuple(axis.index(row[name]) for axis, name in zip(axes, NAMES))
            jitter[index] = row["jitter_fs"]
            power[index] = row["power_mw"]
            done[index] = True
        if not done.all():
            raise SizingError(f"the grid at {corner} lacks {int((~done).sum())} of its points")
        arrays[corner] = (jitter, power)
    return axes, arrays


class Surface:
    """Interpolated jitter and power at one corner, over the factors.

    Interpolation is linear in the logarithms of the factors and of jitter and power, so that
    a power law is fitted exactly. A grid point whose run failed makes every cell around it
    count as failing.
    """

    def __init__(self, axes, jitter, power):
        failed = ~np.isfinite(jitter) | ~np.isfinite(power)
        if failed.all():
            raise SizingError("every run of the grid failed at one corner")
        log_axes = [np.log(axis) for axis in axes]
        fill_jitter = np.where(failed, np.nanmax(jitter), jitter)
        fill_power = np.where(failed, np.nanmax(power), power)
        self.jitter = RegularGridInterpolator(log_axes, np.log(fill_jitter), method="linear")
        self.power = RegularGridInterpolator(log_axes, np.log(fill_power), method="linear")
        self.failed = RegularGridInterpolator(log_axes, failed.astype(float), method="linear")

    def __call__(self, points):
        points = np.log(np.atleast_2d(points))
        jitter = np.exp(self.jitter(points))
        power = np.exp(self.power(points))
        jitter = np.where(self.failed(points) > 0, np.inf, jitter)
        return jitter, power


def surfaces(rows):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    axes, arrays = grid_arrays(rows, corners)
    return axes, {corner: Surface(axes, *arrays[corner]) for corner in corners}


# PICK

def pick(jitter, power, target):
    """Index of the point with the lowest worst-corner power that meets target at every corner.

    jitter and power are arrays of points by corners. None when no point meets the target.
    """
    jitter = np.asarray(jitter, dtype=float)
    power = np.asarray(power, dtype=float)
    if jitter.shape != power.shape or jitter.ndim != 2:
        raise SizingError("jitter and power must be points by corners")
    meets = np.all(jitter <= target, axis=1)
    if not meets.any():
        return None
    worst = np.where(meets, power.max(axis=1), np.inf)
    return int(np.argmin(worst))


def candidates(axes, corner_surfaces, target, steps=11):
    """Points of a fine grid inside the coarse one that meet target, cheapest first."""
    fine = [np.linspace(axis[0], axis[-1], steps) for axis in axes]
    points = np.array(list(itertools.product(*fine)))
    jitter = np.column_stack([corner_surfaces[corner](points)[0] for corner in corner_surfaces])
    power = np.column_stack([corner_surfaces[corner](points)[1] for corner in corner_surfaces])
    order = []
    remaining = np.ones(len(points), dtype=bool)
    while remaining.any():
        index = pick(np.where(remaining[:, None], jitter, np.inf), power, target)
        if index is None:
            break
        order.append(index)
        remaining[index] = False
        if len(order) >= 200:
            break
    return points[order], jitter[order], power[order]


# COMMANDS

def command_headers():
    """One signoff run of the rx bench at every corner, for its header and as a reference."""
    def run(corner):
        folder = os.path.join(OUT, "headers", corner)
        shutil.rmtree(folder, ignore_errors=True)
        return subprocess.run(["signoff", "sim", "signoff/rioma.toml", "rx", *CORNERS[corner], "--out", folder],
                              cwd=ROOT, capture_output=True, text=True)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(CORNERS, pool.map(run, CORNERS)))
    for corner, result in results.items():
        print(result.stdout.strip())
        if result.returncode != 0:
            raise SizingError(f"signoff sim of rx at {corner} failed:\n{result.stderr}")


def command_grid(resume=False):
    """The whole grid. With resume, a run folder that holds a good run of the same deck is kept."""
    if not resume:
        command_headers()
    points = [dict(zip(NAMES, values)) for values in itertools.product(*(LEVELS[name] for name in NAMES))]
    start = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    rows = run_points(points, "grid", resume=resume)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_grid(os.path.join(OUT, "grid.csv"), rows)
    failed = [row for row in rows if row["status"] != "ok"]
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    kept = sum(1 for row in rows if np.isnan(row["seconds"]))
    print(f"grid: {len(points)} points at {len(CORNERS)} corners, {kept} runs kept, {len(failed)} runs failed, "
          f"{cpu:.1f} CPU-minutes, {(time.time() - start) / 60:.1f} minutes of wall time")
    command_reference()


def file_counts(text):
    """Finger counts of the scaled devices in an rx netlist, and the factors of their first devices."""
    counts = {}
    for line in text.splitlines():
        match = re.search(r"\sm=(\S+)", line.partition(";")[0])
        if line.split() and match:
            counts[line.split()[0].lower()] = float(match.group(1))
    counts = {device: counts.get(device, 1.0) for devices in FACTORS.values() for device in devices}
    factors = {name: counts[next(iter(devices))] / next(iter(devices.values()))
               for name, devices in FACTORS.items()}
    return counts, factors


def command_reference():
    """The grid's own deck, at the counts of circuits/rx.spice, must give signoff's figures."""
    counts, factors = file_counts(open(os.path.join(ROOT, "circuits", "rx.spice")).read())
    rows = run_points([factors], "reference", counts)
    for row in rows:
        _, _, folder = corner_header(row["corner"])
        reference = parse_figures(open(os.path.join(folder, "run.log")).read())
        if "jitter_fs" not in reference or "power_mw" not in reference:
            raise SizingError(f"signoff's run at {row['corner']} printed no jitter or power")
        if row["status"] != "ok":
            raise SizingError(f"the grid's deck failed at {row['corner']}: {row['status']}")
        for name in ("jitter_fs", "power_mw"):
            if abs(row[name] / reference[name] - 1) > 0.001:
                raise SizingError(f"the grid's deck gives {name} {row[name]} at {row['corner']}, "
                                  f"signoff's run {reference[name]}")
    print(f"reference: the grid's deck at {factors} repeats signoff's figures at every corner")


def command_pick(margins=(1.0, 0.96, 0.92, 0.88)):
    """Cheapest rounded point that meets the target in fresh runs at every corner.

    Rounding and interpolation error can lift a candidate over the target, so each further
    try asks the interpolation for a little more margin.
    """
    rows = read_grid(os.path.join(OUT, "grid.csv"))
    axes, corner_surfaces = surfaces(rows)
    tried = set()
    result = None
    for margin in margins:
        points, _, _ = candidates(axes, corner_surfaces, TARGET_FS * margin)
        for point in points:
            counts, actual = finger_counts(dict(zip(NAMES, point)))
            key = tuple(sorted(counts.items()))
            if key not in tried:
                break
        else:
            continue
        tried.add(key)
        factors = {name: actual[name] for name in NAMES}
        predicted = {corner: corner_surfaces[corner](list(factors.values())) for corner in CORNERS}
        fresh = run_points([factors], f"chosen{len(tried)}", counts)
        meets = all(row["status"] == "ok" and row["jitter_fs"] <= TARGET_FS for row in fresh)
        result = {"factors": factors, "counts": counts, "margin": margin, "meets": meets,
                  "predicted": {corner: {"jitter_fs": float(value[0][0]), "power_mw": float(value[1][0])}
                                for corner, value in predicted.items()},
                  "fresh": {row["corner"]: row for row in fresh}}
        print(f"candidate at {margin:.2f} of the target: fresh jitter "
              + ", ".join(f"{row['corner']} {row['jitter_fs']}" for row in fresh)
              + (", meets" if meets else ", misses"))
        if meets:
            break
    if result is None:
        raise SizingError(f"no point of the grid meets {TARGET_FS} fs at every corner")
    with open(os.path.join(OUT, "chosen.json"), "w") as handle:
        json.dump(result, handle, indent=1)
    print(summary(result))
    if not result["meets"]:
        raise SizingError(f"none of {len(tried)} rounded candidates met {TARGET_FS} fs in fresh runs")


def summary(result):
    lines = ["| corner | jitter interpolated (fs) | jitter fresh (fs) | power interpolated (mW) | power fresh (mW) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        predicted = result["predicted"][corner]
        fresh = result["fresh"][corner]
        lines.append(f"| {corner} | {predicted['jitter_fs']:.1f} | {fresh['jitter_fs']} | "
                     f"{predicted['power_mw']:.3f} | {fresh['power_mw']} |")
    factors = ", ".join(f"{name} {value:.3f}" for name, value in result["factors"].items())
    counts = ", ".join(f"{device} m={count}" for device, count in result["counts"].items())
    return f"factors: {factors}\ncounts: {counts}\n" + "\n".join(lines)


def command_table():
    """The grid at its lowest output capacitor, and what the capacitor moves, as tables."""
    rows = read_grid(os.path.join(OUT, "grid.csv"))
    points = {}
    for row in rows:
        points.setdefault(tuple(row[name] for name in NAMES), {})[row["corner"]] = row
    meeting = [key for key, runs in points.items()
               if all(runs[corner]["jitter_fs"] <= TARGET_FS for corner in CORNERS)]
    print(f"{len(points)} points, {len(meeting)} meet {TARGET_FS:.0f} fs at every corner: "
          + "; ".join(", ".join(f"{name} {value:g}" for name, value in zip(NAMES, key)) for key in meeting))
    band = NAMES.index("out_band")
    lowest = min(key[band] for key in points)
    print("| " + " | ".join(NAMES[:band]) + " | " + " | ".join(f"{corner} (fs)" for corner in CORNERS)
          + " | worst power (mW) |")
    print("|" + "---|" * (band + len(CORNERS) + 1))
    for key in sorted(points):
        if key[band] != lowest:
            continue
        runs = points[key]
        worst = max(CORNERS, key=lambda corner: runs[corner]["power_mw"])
        print("| " + " | ".join(f"{value:g}" for value in key[:band]) + " | "
              + " | ".join(f"{runs[corner]['jitter_fs']:.0f}" for corner in CORNERS)
              + f" | {runs[worst]['power_mw']:.2f} ({worst}) |")
    highest = max(key[band] for key in points)
    print(f"| corner | jitter change from out_band {lowest:g} to {highest:g} (fs) |")
    print("|---|---|")
    for corner in CORNERS:
        changes = [points[key[:band] + (highest,) + key[band + 1:]][corner]["jitter_fs"] - points[key][corner]["jitter_fs"]
                   for key in points if key[band] == lowest]
        print(f"| {corner} | {min(changes):+.0f} to {max(changes):+.0f} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["grid", "reference", "pick", "table"])
    parser.add_argument("--resume", action="store_true", help="keep good grid runs of the same decks")
    arguments = parser.parse_args()
    os.makedirs(OUT, exist_ok=True)
    try:
        if arguments.step == "grid":
            command_grid(arguments.resume)
        else:
            {"reference": command_reference, "pick": command_pick, "table": command_table}[arguments.step]()
    except SizingError as error:
        print(f"rx sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
