#!/usr/bin/env python3
"""Interpolation error of the receiver sizing grid against fresh runs off the grid."""

import csv
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rx_sizing  # noqa: E402
from rx_sizing import CORNERS, NAMES, OUT, SizingError  # noqa: E402

SEED = 20261220
POINTS = 8


def draw(axes, count, seed):
    """Points drawn uniformly inside the grid's bounds, none of them on a grid level."""
    generator = np.random.default_rng(seed)
    points = []
    while len(points) < count:
        point = [generator.uniform(axis[0], axis[-1]) for axis in axes]
        if any(np.isclose(value, axis).any() for value, axis in zip(point, axes)):
            continue
        points.append(dict(zip(NAMES, (round(value, 4) for value in point))))
    return points


def errors(corner_surfaces, rows):
    """Interpolated against simulated jitter and power, one entry a run, in percent of the run."""
    table = []
    for row in rows:
        if row["status"] != "ok":
            raise SizingError(f"check run at {row['corner']} failed: {row['status']}")
        point = [row[name] for name in NAMES]
        jitter, power = corner_surfaces[row["corner"]](point)
        table.append({
            "corner": row["corner"], **{name: row[name] for name in NAMES},
            "jitter_fs": row["jitter_fs"], "jitter_interpolated_fs": float(jitter[0]),
            "jitter_error_pct": 100 * (float(jitter[0]) / row["jitter_fs"] - 1),
            "power_mw": row["power_mw"], "power_interpolated_mw": float(power[0]),
            "power_error_pct": 100 * (float(power[0]) / row["power_mw"] - 1),
        })
    return table


def main():
    try:
        grid = rx_sizing.read_grid(os.path.join(OUT, "grid.csv"))
        axes, corner_surfaces = rx_sizing.surfaces(grid)
        chosen_path = os.path.join(OUT, "chosen.json")
        if not os.path.exists(chosen_path):
            raise SizingError(f"no chosen point {chosen_path}")
        chosen = json.load(open(chosen_path))
        rows = rx_sizing.run_points(draw(axes, POINTS, SEED), "check")
        # The chosen point's own fresh runs join the check as its ninth point.
        rows += [chosen["fresh"][corner] for corner in CORNERS]
        table = errors(corner_surfaces, rows)
    except SizingError as error:
        print(f"rx sizing check: {error}", file=sys.stderr)
        return 1

    path = os.path.join(OUT, "check.csv")
    with open(path, "w", newline="") as handle:
        handle.write("# written by benches/rx_sizing_check.py from rx bench decks (schematic)\n")
        writer = csv.DictWriter(handle, list(table[0]))
        writer.writeheader()
        writer.writerows(table)

    print("| " + " | ".join(NAMES) + " | worst jitter error (%) | at | worst power error (%) | at |")
    print("|" + "---|" * (len(NAMES) + 4))
    for start in range(0, len(table), len(CORNERS)):
        point = table[start:start + len(CORNERS)]
        jitter = max(point, key=lambda entry: abs(entry["jitter_error_pct"]))
        power = max(point, key=lambda entry: abs(entry["power_error_pct"]))
        print("| " + " | ".join(f"{point[0][name]:.3f}" for name in NAMES)
              + f" | {jitter['jitter_error_pct']:+.1f} | {jitter['corner']}"
              + f" | {power['power_error_pct']:+.1f} | {power['corner']} |")
    worst_jitter = max(abs(entry["jitter_error_pct"]) for entry in table)
    worst_power = max(abs(entry["power_error_pct"]) for entry in table)
    print(f"worst interpolation error: jitter {worst_jitter:.1f} %, power {worst_power:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
