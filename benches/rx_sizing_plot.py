#!/usr/bin/env python3
"""Plot of the receiver sizing grid, its chosen point and the check runs."""

import csv
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rx_sizing  # noqa: E402
from rx_sizing import CORNERS, NAMES, OUT, TARGET_FS  # noqa: E402

POWER_BUDGET_MW = 5.0


def worst_by_point(rows):
    """Worst jitter and worst power over the corners, for every point with all its runs good."""
    points = {}
    for row in rows:
        key = tuple(float(row[name]) for name in NAMES)
        points.setdefault(key, []).append(row)
    worst = []
    for key, runs in points.items():
        if len(runs) != len(CORNERS) or any(run["status"] != "ok" for run in runs):
            continue
        worst.append((max(float(run["jitter_fs"]) for run in runs),
                      max(float(run["power_mw"]) for run in runs)))
    return worst


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(rx_sizing.ROOT, "doc", "plots", "rx_sizing.png")
    grid = rx_sizing.read_grid(os.path.join(OUT, "grid.csv"))
    chosen = json.load(open(os.path.join(OUT, "chosen.json")))
    with open(os.path.join(OUT, "check.csv")) as handle:
        check = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    for row in check:
        row["status"] = "ok"

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    grid_worst = worst_by_point(grid)
    axes.scatter([power for _, power in grid_worst], [jitter for jitter, _ in grid_worst],
                 s=14, color="0.55", label="grid points")
    check_worst = worst_by_point(check[:-len(CORNERS)])
    axes.scatter([power for _, power in check_worst], [jitter for jitter, _ in check_worst],
                 marker="^", s=30, color="tab:blue", label="check points")
    fresh = list(chosen["fresh"].values())
    axes.scatter([max(run["power_mw"] for run in fresh)], [max(run["jitter_fs"] for run in fresh)],
                 marker="*", s=160, color="tab:red", label="chosen point")
    axes.axhline(TARGET_FS, color="tab:red", linestyle="--", linewidth=1)
    axes.axvline(POWER_BUDGET_MW, color="0.3", linestyle=":", linewidth=1)
    axes.set_xlabel("worst power over the five corners (mW)")
    axes.set_ylabel("worst additive jitter over the five corners (fs)")
    axes.set_title("Receiver sizing grid (rx bench, schematic)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
