import argparse
import json
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import noise_budget  # noqa: E402

# TRACKING GEAR
F_REF = 100e6
BETA_TIME = 0.05e-12
ALPHA_RATIO = 1 / 256
SIGMA_DELTA = 0.36e-12  # the fine LSB dither at the detector, which sets the least sigma


def tracking_loop(blocks, lsb_time, sigma=None):
    """Tracking gear after the trim; sigma defaults to the dither and every random source at the detector."""
    if sigma is None:
        sigma = math.sqrt(SIGMA_DELTA ** 2 + blocks["rx_jitter_s"] ** 2 + blocks["detector_noise_s"] ** 2
                          + blocks["divider_jitter_s"] ** 2 + blocks["dco_cycle_jitter_s"] ** 2)
    beta = BETA_TIME / lsb_time
    return dict(f_ref_hz=F_REF, beta_lsb=beta, alpha_lsb=beta * ALPHA_RATIO, lsb_time_s=lsb_time,
                sigma_s=sigma, delay_cycles=2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("result", help="JSON written by benches/noise.py --json")
    parser.add_argument("plot")
    parser.add_argument("--lsb-time-s", type=float, required=True)
    parser.add_argument("--sigma-s", type=float)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    with open(arguments.result) as handle:
        blocks = json.load(handle)
    loop = tracking_loop(blocks, arguments.lsb_time_s, arguments.sigma_s)

    frequency = np.geomspace(1e4, 5e7, 400)
    free = noise_budget.dco_phase_noise(blocks, frequency)
    spectra = noise_budget.output_spectra(blocks, loop, frequency)
    scale = (2 * np.pi * blocks["f0_hz"]) ** 2 / 2
    closed = 10 * np.log10(sum(spectra.values()) * scale)
    result = noise_budget.integrated_jitter(blocks, loop)

    figure, axis = plt.subplots(figsize=(7, 4.5))
    for group, level in free.items():
        if np.all(np.isfinite(level)) and np.max(level) > -200:
            axis.semilogx(frequency, level, linewidth=1, label=f"DCO {group}")
    total = 10 * np.log10(sum(10 ** (level / 10) for level in free.values()))
    axis.semilogx(frequency, total, "k--", linewidth=1.2, label="DCO free running")
    axis.semilogx(frequency, closed, "k", linewidth=2, label="output, loop closed")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-170, -70)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"{arguments.title} estimate from device noise, "
                   f"{1e12 * result['total_s']:.3f} ps rms 10 kHz to 50 MHz", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(arguments.plot, dpi=110)

    print(f"sigma_ps = {1e12 * loop['sigma_s']:.3f}")
    print(f"bandwidth_mhz = {noise_budget.bandwidth(loop) / 1e6:.3f}")
    for source, value in result["by_source"].items():
        print(f"{source}_fs = {1e15 * value:.1f}")
    print(f"tail_share_1_to_50_mhz_pct = {100 * noise_budget.dco_share(blocks, 'tail'):.2f}")
    print(f"rj_ps = {1e12 * result['total_s']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
