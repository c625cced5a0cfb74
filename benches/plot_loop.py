"""Phase error of the settling run and of the ten transistor cycles, from a loop bench run folder."""

import argparse
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="loop bench run folder holding settling_trace.csv and cycles_trace.csv")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    try:
        settling = np.genfromtxt(f"{arguments.run}/settling_trace.csv", delimiter=",", names=True)
        cycles = np.genfromtxt(f"{arguments.run}/cycles_trace.csv", delimiter=",", names=True)
    except (OSError, ValueError) as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100)
    top.plot(np.arange(settling.size), settling["phase_error_s"] * 1e12, "o-", markersize=2, linewidth=0.8)
    top.set_ylabel("fb - ref (ps)")
    top.set_xlabel("reference cycle")
    top.set_title(f"Settling run at {arguments.corner} (extracted front end, behavioural oscillator)", fontsize=9)

    index = np.arange(cycles.size)
    bottom.plot(index, cycles["transistor_error_s"] * 1e12, "o-", markersize=3, label="transistors")
    if np.any(np.isfinite(cycles["model_error_s"])):
        bottom.plot(index, cycles["model_error_s"] * 1e12, "s--", markersize=3, label="model")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("judged cycle (ref 20 ps later from cycle 1)")
    bottom.set_title(f"Ten cycles on transistors at {arguments.corner} (extracted front end, schematic blocks)", fontsize=9)
    bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
