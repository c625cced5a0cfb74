import argparse
import json
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import noise  # noqa: E402
import noise_budget  # noqa: E402
from measure import MeasureError  # noqa: E402

NOMINAL = "100"
BEGIN = "<!-- tables written by benches/plot_noise.py -->"
END = "<!-- end of the written tables -->"
GROUP_NAMES = {"core": "core pairs", "coil": "coil", "tail": "tail and its bias", "switches": "switches",
               "varactors": "varactors"}
SOURCE_NAMES = dict(GROUP_NAMES, receiver="receiver", detector="detector", divider="divider")


# RUN FILES

def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def read_run(folder, with_figures=True):
    """blocks.json and model_figures.json of one model bench run, or its blocks alone."""
    blocks = read_json(os.path.join(folder, "blocks.json"))
    figures = read_json(os.path.join(folder, "model_figures.json")) if with_figures else None
    for key in ("by_reference", "dco_sources", "rx_jitter_s", "detector_noise_s", "divider_jitter_s",
                "divider_stage_jitter_s", "cpu_by_part_s"):
        if key not in blocks:
            raise MeasureError(f"{folder}: blocks.json has no {key}")
    if NOMINAL not in blocks["by_reference"]:
        raise MeasureError(f"{folder}: blocks.json has no DCO figures at {NOMINAL} MHz")
    if figures is None:
        return blocks, figures
    if not isinstance(figures.get("by_reference"), dict):
        raise MeasureError(f"{folder}: model_figures.json has no runs by reference")
    # the model bench names its references in Hz, the blocks in MHz
    figures["by_reference"] = {f"{float(key) / 1e6:g}": value for key, value in figures["by_reference"].items()}
    if NOMINAL not in figures["by_reference"]:
        raise MeasureError(f"{folder}: model_figures.json has no run at {NOMINAL} MHz")
    for name, result in figures["by_reference"].items():
        for key in ("rj_ps", "rj_by_source_ps", "sigma_ps", "beta_lsb", "alpha_lsb", "lsb_time_s", "bw_mhz"):
            if key not in result:
                raise MeasureError(f"{folder}: model_figures.json has no {key} at {name} MHz")
    return blocks, figures


def read_references(path):
    """A run of benches/noise.py with --json that holds the DCO at several references."""
    blocks = read_json(path)
    points = blocks.get("by_reference")
    if not isinstance(points, dict) or len(points) < 2:
        raise MeasureError(f"{path} holds no DCO figures at several references")
    for key in ("cpu_s", "cpu_by_part_s"):
        if key not in blocks:
            raise MeasureError(f"{path} has no {key}")
    return blocks


def reference_blocks(blocks, name):
    """The blocks with the DCO's figures at one reference's own band and code."""
    return {**blocks, **blocks["by_reference"][name]}


def tracking_loop(blocks, result, name):
    """The model bench's tracking loop at one reference, sigma with the detector's own noise."""
    sigma = math.hypot(result["sigma_ps"] * 1e-12, blocks["detector_noise_s"])
    return dict(f_ref_hz=float(name) * 1e6, beta_lsb=result["beta_lsb"],
                alpha_lsb=result["alpha_lsb"], lsb_time_s=result["lsb_time_s"], sigma_s=sigma, delay_cycles=2)


def references(figures):
    return sorted(figures["by_reference"], key=float)


# TABLES

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def dco_table(runs):
    corners = list(runs)
    rows = []
    for group, label in GROUP_NAMES.items():
        row = [label]
        for corner in corners:
            blocks = runs[corner][0]
            corner_hz = blocks["dco_flicker_corners_hz"][group]
            row.append(f"{blocks['dco_sources'][group]:.1f}, {corner_hz / 1e3:.1f}")
        rows.append(row)
    return table(["DCO group, L(1 MHz) (dBc/Hz) and flicker corner (kHz)"] + corners, rows)


def reference_table(runs, references):
    rows = []
    for corner, (blocks, _) in runs.items():
        points = references[corner]["by_reference"] if corner in references else blocks["by_reference"]
        for name in sorted(points, key=float):
            point = points[name]
            rows.append([corner, name, f"{point['band']}, {point['code']}", f"{point['f0_hz'] / 1e9:.4f}",
                         f"{2 * point['amplitude_v']:.3f}", f"{point['isf_rms']:.3f}, {point['isf_mean']:.4f}",
                         f"{point['dco_flicker_corner_hz'] / 1e3:.1f}", f"{point['dco_cycle_jitter_s'] * 1e15:.1f}",
                         f"{point['kick_fit_residual_s'] * 1e15:.1f}"])
    return table(["corner", "f_ref (MHz)", "band, code", "f0 (GHz)", "tank (Vpp diff)", "ISF rms, mean",
                  "1/f³ corner (kHz)", "DCO jitter over 10 ns (fs)", "kick fit residual (fs)"], rows)


def block_table(runs):
    corners = list(runs)
    entries = [
        ("receiver jitter (fs)", lambda b: f"{b['rx_jitter_s'] * 1e15:.1f}"),
        ("detector offset, pin lead of fb at which early turns (ps)",
         lambda b: f"{b['detector_offset_s'] * 1e12:.2f}"),
        ("detector hysteresis (ps)", lambda b: f"{b['detector_hysteresis_s'] * 1e12:.2f}"),
        ("detector aperture, bound (ps)", lambda b: f"{b['detector_aperture_s'] * 1e12:.2f}"),
        ("detector input buffer jitter (fs)", lambda b: f"{b['detector_noise_s'] * 1e15:.1f}"),
        ("divider delay, tank to fb (ps)", lambda b: f"{b['divider_delay_s'] * 1e12:.1f}"),
        ("divider jitter at fb (fs)", lambda b: f"{b['divider_jitter_s'] * 1e15:.1f}"),
        ("fb driver input ramps, true and complement (ps)",
         lambda b: f"{b['divider_drive']['true_ramp'] * 1e12:.1f}, {b['divider_drive']['complement_ramp'] * 1e12:.1f}"),
    ]
    return table(["block figure"] + corners, [[label] + [value(runs[corner][0]) for corner in corners]
                                              for label, value in entries])


def divider_table(runs):
    corners = list(runs)
    stages = [name for name, _ in noise.DIVIDER_CHAIN[1:]]
    rows = []
    for stage in stages:
        row = [stage]
        for corner in corners:
            blocks = runs[corner][0]
            row.append(f"{blocks['divider_stage_delays_s'][stage] * 1e12:.1f}, "
                       f"{blocks['divider_stage_currents_a'][stage] * 1e6:.0f}, "
                       f"{blocks['divider_stage_jitter_s'][stage] * 1e15:.1f}")
        rows.append(row)
    return table(["divider stage, delay (ps), held current (µA) and jitter (fs)"] + corners, rows)


def budget_table(runs):
    columns = [(corner, name) for corner, (_, figures) in runs.items() if figures for name in references(figures)]
    given = runs[columns[0][0]][1]["by_reference"][NOMINAL]["rj_by_source_ps"]
    sources = [source for source in SOURCE_NAMES if source in given] + sorted(set(given) - set(SOURCE_NAMES))
    rows = []
    for source in sources:
        rows.append([SOURCE_NAMES.get(source, source)]
                    + [f"{runs[corner][1]['by_reference'][name]['rj_by_source_ps'][source] * 1e3:.1f}"
                       for corner, name in columns])
    rows.append(["total (ps)"] + [f"{runs[corner][1]['by_reference'][name]['rj_ps']:.3f}" for corner, name in columns])
    sigmas = [tracking_loop(runs[corner][0], runs[corner][1]["by_reference"][name], name)["sigma_s"]
              for corner, name in columns]
    rows.append(["σ at the detector (ps)"] + [f"{sigma * 1e12:.3f}" for sigma in sigmas])
    rows.append(["LSB time, model table (ps)"]
                + [f"{runs[corner][1]['by_reference'][name]['lsb_time_s'] * 1e12:.3f}" for corner, name in columns])
    rows.append(["jitter transfer bandwidth, model (MHz)"]
                + [f"{runs[corner][1]['by_reference'][name]['bw_mhz']:.2f}" for corner, name in columns])
    return table(["source, rms jitter 10 kHz to 50 MHz (fs)"] + [f"{corner}, {name} MHz" for corner, name in columns],
                 rows)


COST_PARTS = {"pre_run": "pre-runs", "kick_run": "kick runs", "tank_noise": "tank noise decks",
              "divider_noise": "divider noise deck", "rx_noise": "receiver deck", "detector": "detector ramps and noise"}


def cost_table(runs, costs):
    """CPU time by part, of each model bench run and of each run at every reference."""
    columns = [(f"{corner}, model bench", runs[corner][0]) for corner in runs]
    columns += [(f"{corner}, three references", blocks) for corner, blocks in costs.items()]
    rows = [[label] + [f"{blocks['cpu_by_part_s'].get(part, 0.0):.1f}" for _, blocks in columns]
            for part, label in COST_PARTS.items()]
    rows.append(["whole characterisation"] + [f"{blocks['cpu_s']:.0f}" for _, blocks in columns])
    return table(["CPU time (s)"] + [label for label, _ in columns], rows)


def tables(runs, references, run_name):
    lines = [BEGIN, "", f"Runs: {run_name}. Every figure is from the schematic and is an estimate from device noise.",
             ""]
    lines += dco_table(runs) + [""] + reference_table(runs, references) + [""]
    for part in (block_table, divider_table, budget_table):
        lines += part(runs) + [""]
    return lines + cost_table(runs, references) + ["", END]


def write_tables(doc_path, lines):
    """Replace the written tables in the doc, between their markers."""
    try:
        with open(doc_path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {doc_path}: {error}") from error
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.DOTALL)
    if len(pattern.findall(text)) != 1:
        raise MeasureError(f"{doc_path} has no single place for the written tables")
    with open(doc_path, "w") as handle:
        handle.write(pattern.sub(lambda _: "\n".join(lines), text))


# PLOT

def plot(path, blocks, figures, title):
    """Free-running DCO groups and the output with the loop closed, at the nominal reference."""
    result = figures["by_reference"][NOMINAL]
    own = reference_blocks(blocks, NOMINAL)
    loop = tracking_loop(blocks, result, NOMINAL)
    frequency = np.geomspace(1e4, 5e7, 400)
    free = noise_budget.dco_phase_noise(own, frequency)
    spectra = noise_budget.output_spectra(own, loop, frequency)
    scale = (2 * np.pi * own["f0_hz"]) ** 2 / 2
    closed = 10 * np.log10(sum(spectra.values()) * scale)

    figure, axis = plt.subplots(figsize=(7, 4.5))
    for group, level in free.items():
        if np.all(np.isfinite(level)) and np.max(level) > -200:
            axis.semilogx(frequency, level, linewidth=1, label=f"DCO {GROUP_NAMES.get(group, group)}")
    total = 10 * np.log10(sum(10 ** (level / 10) for level in free.values()))
    axis.semilogx(frequency, total, "k--", linewidth=1.2, label="DCO free running")
    axis.semilogx(frequency, closed, "k", linewidth=2, label="output, loop closed")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-170, -70)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"{title}: estimate from device noise, {result['rj_ps']:.3f} ps rms 10 kHz to 50 MHz", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def pair(entry):
    corner, separator, path = entry.partition("=")
    if not separator or not corner or not path:
        raise MeasureError(f"{entry} is not CORNER=PATH")
    return corner, path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER", help="model bench run folders by corner")
    parser.add_argument("--blocks-only", action="append", default=[], metavar="CORNER=FOLDER",
                        help="a corner whose model bench stopped after its block figures")
    parser.add_argument("--references", action="append", default=[], metavar="CORNER=JSON",
                        help="benches/noise.py --json output with the DCO at each reference")
    parser.add_argument("--run-name", required=True, help="bench, commit and corners of the runs, for the doc")
    parser.add_argument("--doc", default="doc/noise.md")
    parser.add_argument("--plot", default="doc/plots/phase_noise_tt.png")
    arguments = parser.parse_args()
    try:
        runs = {corner: read_run(folder) for corner, folder in map(pair, arguments.runs)}
        runs.update({corner: read_run(folder, False) for corner, folder in map(pair, arguments.blocks_only)})
        references = {corner: read_references(path) for corner, path in map(pair, arguments.references)}
        if "tt" not in runs or runs["tt"][1] is None:
            raise MeasureError("the plot needs the tt run with its model figures")
        write_tables(arguments.doc, tables(runs, references, arguments.run_name))
        plot(arguments.plot, *runs["tt"], f"tt, {NOMINAL} MHz, schematic")
    except (MeasureError, KeyError, TypeError, ValueError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
