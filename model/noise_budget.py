import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from measure import MeasureError  # noqa: E402

REFERENCE_SOURCES = {"receiver": "rx_jitter_s", "detector": "detector_noise_s", "divider": "divider_jitter_s"}
REPORT_OFFSET = 1e6
GRID_POINTS = 4000
SHAPED_STEP = 0.25         # LSB, the first sigma-delta stage's step (two fraction bits)
CK_SD_CYCLES = 4           # ck_sd cycles a reference cycle, DCO/8 against DCO/32


# INPUTS

def positive(values, name):
    if name not in values:
        raise MeasureError(f"no {name}")
    try:
        value = float(values[name])
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {values[name]!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be finite and positive, not {value}")
    return value


def dco_terms(blocks):
    """S_phi(f) = white / f^2 + flicker / f^3 (rad^2/Hz, one-sided) of each DCO group.

    Taken from the characterisation's own terms when it has them, else from
    L(1 MHz) of each group and the flicker corners.
    """
    if "dco_phase_noise" in blocks:
        terms = {}
        for group, term in blocks["dco_phase_noise"].items():
            white, flicker = float(term["white"]), float(term["flicker"])
            if not (math.isfinite(white) and math.isfinite(flicker)) or white < 0 or flicker < 0:
                raise MeasureError(f"bad phase noise terms for {group}: {term}")
            terms[group] = dict(white=white, flicker=flicker)
        return terms
    if "dco_sources" not in blocks or not blocks["dco_sources"]:
        raise MeasureError("no DCO noise sources")
    corners = blocks.get("dco_flicker_corners_hz", {})
    shared = None
    if not corners:
        if "dco_flicker_corner_hz" not in blocks:
            raise MeasureError("no dco_flicker_corner_hz")
        shared = float(blocks["dco_flicker_corner_hz"])
    terms = {}
    for group, level in blocks["dco_sources"].items():
        level = float(level)
        if math.isnan(level) or level == math.inf:
            raise MeasureError(f"bad phase noise level for {group}: {level}")
        corner = float(corners[group]) if corners else shared
        if not math.isfinite(corner) or corner < 0:
            raise MeasureError(f"bad flicker corner for {group}: {corner}")
        spectrum = 2 * 10 ** (level / 10) * REPORT_OFFSET ** 2 / (1 + corner / REPORT_OFFSET)
        terms[group] = dict(white=spectrum, flicker=spectrum * corner)
    return terms


def loop_settings(loop):
    settings = {name: positive(loop, name) for name in ("f_ref_hz", "beta_lsb", "lsb_time_s", "sigma_s")}
    alpha = float(loop.get("alpha_lsb", 0.0))
    if not math.isfinite(alpha) or alpha < 0:
        raise MeasureError(f"alpha_lsb must be finite and not negative, not {alpha}")
    settings["alpha_lsb"] = alpha
    delay = loop.get("delay_cycles", 2)
    if int(delay) != delay or delay < 1:
        raise MeasureError(f"delay_cycles must be a whole number of cycles, not {delay}")
    settings["delay_cycles"] = int(delay)
    return settings


# LOOP

def detector_gain(sigma):
    """Linearised gain of a bang-bang detector (per second of error) under Gaussian jitter of sigma."""
    return math.sqrt(2 / math.pi) / sigma


def open_loop(frequency, loop):
    """G(z) at z = exp(j 2 pi f / f_ref): detector, proportional and integral paths, delay and phase integration."""
    settings = loop_settings(loop)
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / settings["f_ref_hz"])
    integrator = 1 / (1 - 1 / z)
    controller = settings["beta_lsb"] + settings["alpha_lsb"] * integrator
    return (detector_gain(settings["sigma_s"]) * settings["lsb_time_s"] * controller
            * z ** -settings["delay_cycles"] * integrator)


def transfers(frequency, loop):
    """Output transfer of DCO noise (high-pass) and of noise at the detector's inputs (low-pass)."""
    gain = open_loop(frequency, loop)
    return 1 / (1 + gain), gain / (1 + gain)


# PHASE NOISE

def dco_phase_noise(blocks, frequency):
    """L(f) in dBc/Hz of each DCO group, free running."""
    frequency = np.asarray(frequency, dtype=float)
    levels = {}
    for group, term in dco_terms(blocks).items():
        spectrum = 0.5 * (term["white"] / frequency ** 2 + term["flicker"] / frequency ** 3)
        with np.errstate(divide="ignore"):
            levels[group] = 10 * np.log10(spectrum)
    return levels


def output_spectra(blocks, loop, frequency):
    """Jitter spectra (s^2/Hz, one-sided) at the output by source, after the loop."""
    frequency = np.asarray(frequency, dtype=float)
    f0 = positive(blocks, "f0_hz")
    settings = loop_settings(loop)
    # Above half the reference frequency the sampled loop's transfer repeats as its mirror image,
    # which still serves the last few MHz of the band at 97.5 MHz; past f_ref it would not.
    if np.max(frequency) > settings["f_ref_hz"]:
        raise MeasureError("the loop model holds only up to the reference frequency")
    high_pass, low_pass = transfers(frequency, loop)
    spectra = {}
    for group, term in dco_terms(blocks).items():
        phase = term["white"] / frequency ** 2 + term["flicker"] / frequency ** 3
        spectra[group] = np.abs(high_pass) ** 2 * phase / (2 * np.pi * f0) ** 2
    for source, key in REFERENCE_SOURCES.items():
        sigma = positive(blocks, key)
        spectra[source] = np.abs(low_pass) ** 2 * 2 * sigma ** 2 / settings["f_ref_hz"]
    return spectra


def quantization_spectra(loop, frequency):
    """Jitter spectra (s^2/Hz, one-sided) at the output from the loop's own quantization.

    The sigma-delta has two stages. The first rounds the level to SHAPED_STEP LSB once a
    reference cycle with its error shaped by 1 - z^-2, so the phase it leaves is
    lsb_time * e * (1 + z^-1) with e of SHAPED_STEP^2/12. The second dithers between two codes
    at ck_sd, CK_SD_CYCLES a reference cycle, first-order, so it leaves lsb_time / CK_SD_CYCLES
    times an error of 1/12 LSB^2, white at ck_sd's rate. Both take the DCO's high-pass. A
    bang-bang decision is the detector's linear gain times its input plus a noise of 1 - 2/pi, in
    decisions squared, under Gaussian jitter, which is (pi/2 - 1) sigma^2 referred to the input,
    so it takes the low-pass, white at the reference rate.
    """
    settings = loop_settings(loop)
    high_pass, low_pass = transfers(frequency, loop)
    rate = settings["f_ref_hz"]
    lsb_time = settings["lsb_time_s"]
    delay = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / rate)
    first = np.abs(1 + delay) ** 2 * 2 * (lsb_time * SHAPED_STEP) ** 2 / 12 / rate
    second = 2 * (lsb_time / CK_SD_CYCLES) ** 2 / 12 / (CK_SD_CYCLES * rate)
    return {
        "sigma_delta": np.abs(high_pass) ** 2 * (first + second),
        "decisions": np.abs(low_pass) ** 2 * 2 * (math.pi / 2 - 1) * settings["sigma_s"] ** 2 / rate,
    }


def integrate(frequency, spectrum):
    """Integral of a one-sided spectrum over a grid by the trapezoidal rule."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.shape != spectrum.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the spectrum needs two or more rising frequencies")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise MeasureError("the spectrum holds a negative or non-finite value")
    return float(np.sum(0.5 * (spectrum[1:] + spectrum[:-1]) * np.diff(frequency)))


def jitter_from_phase_noise(frequency, level_dbc, f0):
    """rms jitter in seconds of an L(f) table in dBc/Hz (one sideband) at carrier f0."""
    spectrum = 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10)
    return math.sqrt(integrate(frequency, spectrum)) / (2 * math.pi * f0)


def integrated_jitter(blocks, loop, f_low=1e4, f_high=5e7):
    """Jitter at the output from f_low to f_high, by source.

    total_s and by_source hold device noise alone, the estimate of random jitter. quantization
    holds the sigma-delta's and the decisions' own terms, and with_quantization_s adds them to
    the device noise, which is what a time-domain run of the whole loop holds.
    """
    if not 0 < f_low < f_high:
        raise MeasureError(f"bad band {f_low} to {f_high} Hz")
    frequency = np.geomspace(f_low, f_high, GRID_POINTS)
    spectra = output_spectra(blocks, loop, frequency)
    by_source = {source: math.sqrt(integrate(frequency, spectrum)) for source, spectrum in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    quantization = {source: math.sqrt(integrate(frequency, spectrum))
                    for source, spectrum in quantization_spectra(loop, frequency).items()}
    whole = math.sqrt(total ** 2 + sum(value ** 2 for value in quantization.values()))
    return {"total_s": total, "by_source": by_source, "largest": largest_source(by_source),
            "quantization": quantization, "with_quantization_s": whole}


def largest_source(by_source):
    if not by_source:
        raise MeasureError("no sources to compare")
    return max(by_source, key=lambda source: by_source[source])


def bandwidth(loop, f_low=1e4):
    """-3 dB frequency of the jitter transfer, by bisection on the closed loop's magnitude."""
    settings = loop_settings(loop)
    frequency = np.geomspace(f_low, settings["f_ref_hz"] / 2, 4000)
    _, low_pass = transfers(frequency, loop)
    below = np.nonzero(np.abs(low_pass) < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise MeasureError("the jitter transfer never falls 3 dB below half the reference frequency")
    return float(frequency[below[0]])


def dco_share(blocks, group, f_low=1e6, f_high=5e7):
    """Fraction of the free-running DCO's phase noise power from f_low to f_high that one group gives."""
    frequency = np.geomspace(f_low, f_high, GRID_POINTS)
    powers = {}
    for name, term in dco_terms(blocks).items():
        powers[name] = integrate(frequency, term["white"] / frequency ** 2 + term["flicker"] / frequency ** 3)
    if group not in powers:
        raise MeasureError(f"no DCO group {group}")
    whole = sum(powers.values())
    if not whole > 0:
        raise MeasureError("the DCO has no phase noise in the band")
    return powers[group] / whole
