import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUTPUT_LOW_GHZ = 3.12
OUTPUT_HIGH_GHZ = 3.28


def read_table(path):
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["band", "fine", "f_hz"]:
            raise ValueError(f"{path}: expected the columns band, fine, f_hz")
        for row in reader:
            table.setdefault(int(row["band"]), []).append((int(row["fine"]), float(row["f_hz"])))
    if not table:
        raise ValueError(f"{path}: no rows")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="words naming the run, printed under the title")
    arguments = parser.parse_args()

    table = read_table(arguments.table)
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    axes.axhspan(OUTPUT_LOW_GHZ, OUTPUT_HIGH_GHZ, color="0.85", label="output range")
    colours = plt.get_cmap("viridis")
    for band in sorted(table):
        points = sorted(table[band])
        axes.plot([fine for fine, _ in points], [value / 1e9 for _, value in points], marker=".",
                  color=colours(band / 15), linewidth=1)
        axes.annotate(str(band), (points[-1][0], points[-1][1] / 1e9), fontsize=7,
                      xytext=(3, 0), textcoords="offset points", va="center")
    axes.set_xlabel("fine code (LSB)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, 275)
    axes.set_title("DCO tuning, one line a band", fontsize=10)
    axes.text(0.01, 0.01, arguments.run, transform=axes.transAxes, fontsize=7, va="bottom")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
