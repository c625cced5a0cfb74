"""Lock transient plot from a loop bench run folder."""

import argparse
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="loop bench run folder holding loop_trace.csv and loop_code.csv")
    parser.add_argument("output")
    parser.add_argument("--title", default="Transistor loop at tt (schematic, loop bench)")
    arguments = parser.parse_args()

    try:
        trace = np.genfromtxt(f"{arguments.run}/loop_trace.csv", delimiter=",", names=True)
        code = np.genfromtxt(f"{arguments.run}/loop_code.csv", delimiter=",", names=True)
    except OSError as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=100)
    top.plot(trace["ref_edge_s"] * 1e9, trace["phase_error_s"] * 1e12, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(arguments.title, fontsize=10)
    loaded = code["time_s"] > 1e-9  # the banks show the preset once the logic has loaded it
    bottom.plot(code["time_s"][loaded] * 1e9, code["code"][loaded], drawstyle="steps-post")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
