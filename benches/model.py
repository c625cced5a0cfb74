import concurrent.futures
import csv
import glob
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time as clock

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import dco  # noqa: E402
from measure import MeasureError  # noqa: E402
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LOOP AND SCENARIOS
DIVIDE = 32
F_REFS = (97.5e6, 100e6, 102.5e6)
NOMINAL_F_REF = 100e6
TARGET_HZ = 3.2e9
BANDS = 16
CODES = 256
MID_CODE = 128
PROFILE_BANDS = (0, 7, 15)
PROFILE_CODES = (0, 255)
TRACKING_STEP = 0.05e-12          # beta times the LSB time in the tracking gear
ALPHA_RATIO = 256
BANDWIDTH_LIMITS = (1.0, 3.0)     # MHz, the specification's
JITTER_BAND = (1e4, 5e7)
TONES_HZ = (0.1e6, 0.15e6, 0.2e6, 0.3e6, 0.5e6, 0.8e6, 1.1e6, 1.4e6, 1.7e6, 2.0e6, 2.4e6, 2.9e6, 3.5e6)
TONE_PS = 0.25
TONE_CYCLES = 4000
TONE_SEEDS = (1, 2, 3, 4)
LOOP_DELAY = 2                    # cycles from a decision to the phase it moves
SETTLE_CYCLES = 2000
NOISE_CYCLES = 32768
LIMIT_CYCLES = 8192
# Fractions of the fine level above the whole code nearest the operating point. Near a whole
# code and near each eighth the two stages' pattern is longest.
LIMIT_FRACTIONS = (0.002, 0.005, 0.02, 0.06, 0.12, 0.125, 0.13, 0.25, 0.375, 0.38, 0.5, 0.625, 0.75, 0.87,
                   0.875, 0.995)
BANDWIDTH_FRACTIONS = (0.002, 0.125, 0.5, 0.995)
LANDING_LSB = 0.01                # largest miss of a fraction that still counts as landed
MODEL_WORKERS = 2
LOCK_LIMIT_CYCLES = 8192
TRIM_OFFSET_LSB = 3               # integrator moved after the trim in the second cold start
SEED = 1
SV_TIME_LIMIT = 900               # seconds a model run
FIGURES = ("lock_us", "bw_mhz", "bw_min_mhz", "bw_max_mhz", "peaking_db", "rj_ps", "rj_with_quantization_ps",
           "rj_sv_ps", "rj_sv_ideal_ps", "rj_sv_noiseless_ps", "rj_agree_pct", "rj_agree_rounded_pct",
           "rj_agree_ideal_pct", "dj_pp_ps", "sigma_ps", "tank_settle_ps", "lock_violations")

# Every scenario starts cold from en and runs the logic's own sequence. A preset start from the
# table's band and level, with the gear that the trim aims at, is kept for runs of the model alone.
COLD_START = True



# SHORT DCO TABLE

def short_table_settings():
    """Every band at mid-code, and both ends of the fine range in three bands."""
    settings = []
    for band in range(BANDS):
        codes = (PROFILE_CODES[0], MID_CODE, PROFILE_CODES[1]) if band in PROFILE_BANDS else (MID_CODE,)
        if band % 2:
            codes = codes[::-1]
        settings.extend((band, code) for code in codes)
    return settings


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "f_hz"])
        for band, fine, frequency in rows:
            writer.writerow([band, fine, f"{frequency:.1f}"])


def fit_table(rows):
    """f(band, code) on every code, the fit that the SV plant makes of the same rows.

    A band's curve is 1/f^2 of the nearest band with three or more codes (two if none has
    three), bent through the band's own points by a piecewise-linear offset.
    """
    points = {}
    for band, fine, frequency in rows:
        if not (0 <= band < BANDS and 0 <= fine < CODES) or not 1e9 < frequency < 1e10:
            raise MeasureError(f"table row out of range: {band}, {fine}, {frequency}")
        points.setdefault(band, {}).setdefault(fine, []).append(frequency)
    missing = [band for band in range(BANDS) if band not in points]
    if missing:
        raise MeasureError(f"table has no code in bands {missing}")
    codes = {band: sorted(points[band]) for band in range(BANDS)}
    values = {band: np.array([1.0 / np.mean(points[band][code]) ** 2 for code in codes[band]])
              for band in range(BANDS)}
    best = max(len(codes[band]) for band in range(BANDS))
    if best < 2:
        raise MeasureError("table has no band with two fine codes")
    wanted = 3 if best >= 3 else 2

    def curve(band, x):
        xs, ys = np.array(codes[band], dtype=float), values[band]
        return piecewise(xs, ys, x)

    every = np.arange(CODES, dtype=float)
    table = np.zeros((BANDS, CODES))
    for band in range(BANDS):
        profile = None
        for distance in range(BANDS):
            for other in (band - distance, band + distance):
                if profile is None and 0 <= other < BANDS and len(codes[other]) >= wanted:
                    profile = other
        offsets = values[band] - curve(profile, np.array(codes[band], dtype=float))
        inverse_square = curve(profile, every) + piecewise(np.array(codes[band], dtype=float),
                                                           offsets, every)
        if np.any(inverse_square <= 0):
            raise MeasureError(f"table fits no frequency in band {band}")
        table[band] = 1.0 / np.sqrt(inverse_square)
    return table


def piecewise(xs, ys, x):
    """Piecewise-linear through (xs, ys), extended by the end segments; one point is constant."""
    x = np.asarray(x, dtype=float)
    if len(xs) == 1:
        return np.full_like(x, ys[0])
    segment = np.clip(np.searchsorted(xs, x, side="left") - 1, 0, len(xs) - 2)
    return ys[segment] + (ys[segment + 1] - ys[segment]) * (x - xs[segment]) / (xs[segment + 1] - xs[segment])


def lsb_time(table, band, level, f_ref):
    """Phase a fine LSB moves fb in one reference period, at a band and level of the loop."""
    if not 0 <= band < BANDS or not 0 <= level <= CODES - 1:
        raise MeasureError(f"band {band} level {level} is outside the table")
    below = min(int(level), CODES - 2)
    gain = table[band][below] - table[band][below + 1]
    if gain <= 0:
        raise MeasureError(f"fine gain {gain:.3g} Hz a LSB at band {band} level {level} is not positive")
    return gain / (DIVIDE * f_ref * f_ref)


def operating_point(table, target):
    """Band and fractional level that give target, the level nearest mid-code, and the fine gain.

    Returns (band, level, gain_hz) with gain_hz the frequency fall a LSB at that level.
    """
    best = None
    for band in range(BANDS):
        curve = table[band]
        if not curve[-1] <= target <= curve[0]:
            continue
        above = int(np.nonzero(curve >= target)[0][-1])
        above = min(above, CODES - 2)
        level = above + (curve[above] - target) / (curve[above] - curve[above + 1])
        gain = curve[above] - curve[above + 1]
        if best is None or abs(level - MID_CODE) < abs(best[1] - MID_CODE):
            best = (band, level, gain)
    if best is None:
        raise MeasureError(f"no band reaches {target / 1e9:.4f} GHz")
    if best[2] <= 0:
        raise MeasureError(f"fine gain {best[2]:.3g} Hz a LSB at band {best[0]} is not positive")
    return best


def tank_settling(time, tank, settings, start, settle, window):
    """Time constant of the first-order lag that loses the same phase after each fine step.

    The sweep holds each setting for settle + window seconds from start. For every step that
    changes the fine code within a band, the phase at the step comes from a line through the
    rising crossings of the window before it, and the phase at the end of the step's own window
    from a line through that window's crossings. A frequency that settles as f_new + (f_old -
    f_new) exp(-t / tau) loses (f_new - f_old) tau cycles against an instant change. Returns the
    median tau over the steps and each step's value.
    """
    slot = settle + window
    edges = measure.crossings(time, tank, 0.0, "rise")
    counts = np.arange(edges.size, dtype=float)
    steps = []
    for index in range(1, len(settings)):
        (old_band, old_code), (band, code) = settings[index - 1], settings[index]
        if band != old_band or code == old_code:
            continue
        change = start + index * slot
        before = (edges > change - window) & (edges < change)
        after = (edges > change + settle) & (edges < change + slot)
        if np.count_nonzero(before) < 5 or np.count_nonzero(after) < 5:
            raise MeasureError(f"too few cycles around the step to band {band} code {code}")
        line_before = np.polyfit(edges[before], counts[before], 1)
        line_after = np.polyfit(edges[after], counts[after], 1)
        end = edges[after][-1]
        gained = np.polyval(line_after, end) - np.polyval(line_before, change)
        step_hz = line_after[0] - line_before[0]
        if abs(step_hz) < 1e6:
            raise MeasureError(f"the step to band {band} code {code} moves the DCO by {step_hz:.3g} Hz")
        steps.append(dict(band=band, old_code=old_code, code=code, step_hz=step_hz,
                          tau_s=(line_after[0] * (end - change) - gained) / step_hz))
    if not steps:
        raise MeasureError("the sweep holds no fine step")
    taus = np.array([step["tau_s"] for step in steps])
    if not np.all(np.isfinite(taus)) or np.median(taus) <= 0 or np.max(taus) >= settle:
        raise MeasureError("the tank's settling after the fine steps is not a lag within the wait: "
                           + ", ".join(f"{tau * 1e12:.0f} ps" for tau in taus))
    return float(np.median(taus)), steps


def fraction_ratio(table, band, code, fraction, f_ref):
    """Relative DCO offset that puts the loop's level at code + fraction for f_ref.

    A dither between two codes gives the mean of their frequencies, so the level's frequency is
    interpolated linearly between them, as the plant's ideal DAC does.
    """
    if not 0 <= band < BANDS or not 0 <= code < CODES - 1 or not 0 <= fraction < 1:
        raise MeasureError(f"band {band} code {code} fraction {fraction} is outside the table")
    frequency = (1 - fraction) * table[band][code] + fraction * table[band][code + 1]
    return DIVIDE * f_ref / frequency - 1


def landed_fraction(level, code):
    """Fraction of a level above a whole code, which must lie within one LSB above it."""
    fraction = level - code
    if not -LANDING_LSB <= fraction < 1 + LANDING_LSB:
        raise MeasureError(f"level {level:.4f} lies outside the LSB above code {code}")
    return fraction


def worst_case(cases, key, pick=max):
    """The case whose key is worst by pick, from a list of dicts; ties keep the first."""
    cases = list(cases)
    if not cases:
        raise MeasureError(f"no cases to pick a worst {key} from")
    values = [case.get(key) for case in cases]
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
        raise MeasureError(f"a case has no finite {key}")
    return cases[values.index(pick(values))]


def tone_statistics(gains_by_seed):
    """Mean |H| in dB over seeds at each tone, with the seeds' standard deviation and range.

    gains_by_seed holds one list of |H| a seed, each over the same tones.
    """
    try:
        gains = np.asarray(gains_by_seed, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"tone gains are not one list of numbers a seed: {error}") from error
    if gains.ndim != 2 or gains.shape[0] < 2 or gains.shape[1] < 3:
        raise MeasureError(f"tone gains of shape {gains.shape}, two or more seeds of three or more tones needed")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise MeasureError("a tone gain is not finite and positive")
    decibels = 20 * np.log10(gains)
    return decibels.mean(axis=0), decibels.std(axis=0, ddof=1), np.ptp(decibels, axis=0)


def transfer_from_tones(frequencies, gains_by_seed):
    """-3 dB point and peak of the seeds' mean |H|, read from the tones alone."""
    mean, spread, scatter = tone_statistics(gains_by_seed)
    bandwidth, peaking = bandwidth_and_peaking(frequencies, 10 ** (mean / 20))
    return dict(bandwidth_hz=bandwidth, peaking_db=peaking, mean_db=mean.tolist(), spread_db=spread.tolist(),
                scatter_db=scatter.tolist())


# MEASUREMENTS

def bandwidth_and_peaking(frequencies, gains):
    """-3 dB frequency and peak of |H| in dB from tones in rising frequency.

    The -3 dB point is the first fall through -3 dB, interpolated in dB against log frequency.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.size < 3 or frequencies.size != gains.size:
        raise MeasureError("too few tones for a transfer")
    if np.any(np.diff(frequencies) <= 0) or np.any(gains <= 0) or not np.all(np.isfinite(gains)):
        raise MeasureError("tones must rise in frequency with finite positive gains")
    decibels = 20 * np.log10(gains)
    if decibels[0] < -3:
        raise MeasureError(f"the lowest tone is already {decibels[0]:.2f} dB down")
    below = np.nonzero(decibels < -3)[0]
    if below.size == 0:
        raise MeasureError(f"the transfer never falls 3 dB up to {frequencies[-1] / 1e6:.2f} MHz")
    k = below[0]
    low, high = math.log(frequencies[k - 1]), math.log(frequencies[k])
    fraction = (decibels[k - 1] + 3) / (decibels[k - 1] - decibels[k])
    bandwidth = math.exp(low + fraction * (high - low))
    return bandwidth, float(np.max(decibels))


def loop_transfer(frequencies, f_ref, detector_gain, beta_lsb, alpha_lsb, lsb_time, delay=LOOP_DELAY):
    """Jitter transfer of the linearised loop, detector_gain in decisions a second of error."""
    inverse = np.exp(-2j * np.pi * np.asarray(frequencies, dtype=float) / f_ref)
    filter_gain = beta_lsb + alpha_lsb / (1 - inverse)
    open_loop = detector_gain * lsb_time * filter_gain * inverse ** delay / (1 - inverse)
    return open_loop / (1 + open_loop)


def fit_detector_gain(frequencies, gains, f_ref, beta_lsb, alpha_lsb, lsb_time):
    """Detector gain whose linearised loop best matches the measured |H| in dB."""
    measured = 20 * np.log10(np.asarray(gains, dtype=float))

    def misfit(log_gain):
        model = np.abs(loop_transfer(frequencies, f_ref, 10 ** log_gain, beta_lsb, alpha_lsb, lsb_time))
        return np.sum((20 * np.log10(model) - measured) ** 2)

    grid = np.linspace(9, 14, 501)
    costs = [misfit(value) for value in grid]
    k = int(np.argmin(costs))
    if k in (0, grid.size - 1):
        raise MeasureError("no detector gain between 1e9 and 1e14 a second fits the tones")
    low, high = grid[k - 1], grid[k + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(left) < misfit(right):
            high = right
        else:
            low = left
    return 10 ** ((low + high) / 2)


def integrated_jitter(samples, f_sample, f_low=JITTER_BAND[0], f_high=JITTER_BAND[1]):
    """rms of a uniformly sampled phase (s) between f_low and f_high, from a Hann periodogram.

    The mean and a straight line are removed first, so that a constant offset or a slow drift
    cannot leak into the lowest bins.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size < 1024 or not np.all(np.isfinite(samples)):
        raise MeasureError(f"{samples.size} phase samples, at least 1024 finite ones needed")
    count = samples.size
    if f_low < 3 * f_sample / count:
        raise MeasureError(f"a record of {count} samples does not resolve {f_low:g} Hz")
    index = np.arange(count)
    samples = samples - np.polyval(np.polyfit(index, samples, 1), index)
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2
    density = 2 * spectrum / (f_sample * np.sum(window ** 2))
    density[0] /= 2
    if count % 2 == 0:
        density[-1] /= 2
    frequencies = np.fft.rfftfreq(count, 1 / f_sample)
    inside = (frequencies >= f_low) & (frequencies <= min(f_high, f_sample / 2))
    return math.sqrt(np.sum(density[inside]) * f_sample / count)


def lock_in(times, outputs, reference_outputs, frequency, amplitude):
    """Complex transfer at one tone from the output phase of a run with the tone and one without.

    Both runs draw the same noise, so their difference holds the tone's response and little of
    the noise. The input is amplitude * sin(2 pi f t) at the same board edges.
    """
    times = np.asarray(times, dtype=float)
    difference = np.asarray(outputs, dtype=float) - np.asarray(reference_outputs, dtype=float)
    if times.size < 16 or times.size != difference.size or not np.all(np.isfinite(difference)):
        raise MeasureError(f"tone at {frequency:g} Hz has {times.size} usable cycles")
    difference = difference - np.mean(difference)
    rotation = np.exp(-2j * np.pi * frequency * times)
    stimulus = amplitude * np.sin(2 * np.pi * frequency * times)
    return np.sum(difference * rotation) / np.sum(stimulus * rotation)


def agreement(model_value, budget_value):
    """Distance of the model's figure from the budget's, in percent of the budget's."""
    if not budget_value > 0 or not math.isfinite(model_value):
        raise MeasureError(f"no agreement of {model_value} with a budget of {budget_value}")
    return 100 * abs(model_value - budget_value) / budget_value


def worst(values):
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values)


def worst_bandwidth(values, limits=BANDWIDTH_LIMITS):
    """The bandwidth farthest outside, or nearest an edge of, the limits."""
    values = list(values)
    if not values:
        raise MeasureError("no bandwidths to pick a worst from")
    return min(values, key=lambda value: min(value - limits[0], limits[1] - value))


# SV MODEL

# Verilator builds the model into one C++ file, which takes about a third less CPU than the
# split build, and keeps its default optimisation, because the run-time library at -O0 runs the
# model five times slower.
VERILATOR_FLAGS = ["--binary", "--timing", "--timescale", "1fs/1fs", "--build-jobs", "1",
                   "-Wno-WIDTHEXPAND", "-Wno-ZERODLY", "-MAKEFLAGS", "VM_PARALLEL_BUILDS=0"]
VERILATOR_FATAL = re.compile(r"^\[\d+\] %Fatal: (.*)$", re.M)


def model_sources():
    package = os.path.join(ROOT, "rtl", "rioma_pkg.sv")
    sources = [package] + sorted(path for path in glob.glob(os.path.join(ROOT, "rtl", "*.sv")) if path != package)
    return sources + [os.path.join(ROOT, "model", "rioma_plant.sv"), os.path.join(ROOT, "model", "rioma_model.sv")]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build_model(workdir):
    """Verilator build of the model from the committed sources, in a folder of its own."""
    folder = os.path.join(workdir, "verilator")
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    command = (["verilator"] + VERILATOR_FLAGS + ["--Mdir", folder, "--top-module", "rioma_model",
                                                  "-o", "rioma_model"] + model_sources())
    began = child_cpu()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=SV_TIME_LIMIT, cwd=folder)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"verilator failed: {error}") from error
    with open(os.path.join(workdir, "verilator.log"), "w") as log_file:
        log_file.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    program = os.path.join(folder, "rioma_model")
    if result.returncode != 0 or not os.access(program, os.X_OK):
        raise MeasureError(f"verilator failed: {(result.stdout + result.stderr).strip()[-2000:]}")
    log(f"model build took {child_cpu() - began:.0f} s of CPU")
    return program


def run_model(program, arguments, log_path, time_limit=SV_TIME_LIMIT):
    """Run one scenario and return its output; a crash, a fatal or a missing DONE fails.

    Verilator's own messages begin with "- " and are left out of the output.
    """
    command = [program, "+verilator+quiet"] + [f"+{name}={value}" for name, value in arguments.items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=time_limit)
    except OSError as error:
        raise MeasureError(f"model program {program} does not run: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"model run passed {time_limit} s: {' '.join(command)}") from error
    with open(log_path, "w") as log_file:
        log_file.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    text = "".join(line for line in result.stdout.splitlines(keepends=True) if not line.startswith("- "))
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if (result.returncode != 0 or "%Fatal" in text or "%Error" in text or "FATAL" in text or not lines
            or lines[-1] != "DONE"):
        raise MeasureError(f"model run failed, see {log_path}: "
                           + (result.stdout + result.stderr).strip()[-500:])
    return text


def figures(text, names):
    """Values printed as `name = value` by a model run; every name must be there once."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(matches) != 1:
            raise MeasureError(f"model output has {len(matches)} lines of {name}")
        try:
            found[name] = float(matches[0])
        except ValueError as error:
            raise MeasureError(f"model output {name} = {matches[0]} is not a number") from error
        if not math.isfinite(found[name]):
            raise MeasureError(f"model output {name} is {matches[0]}")
    return found


def read_dump(path, columns=3):
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, usecols=range(columns), ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] == 0:
        raise MeasureError(f"{path} holds no cycles")
    return [data[:, column] for column in range(columns)]


def run_jobs(program, jobs, workers=MODEL_WORKERS):
    """Run (arguments, log_path) jobs, a few at a time, and return their outputs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_model, program, arguments, log_path) for arguments, log_path in jobs]
        return [future.result() for future in futures]


def transfer_jobs(workdir, name, arguments):
    """The pair of runs for one seed's |H|, with the tones and with the same seed and none."""
    jobs = []
    for label, amplitude in (("tone", TONE_PS), ("quiet", 0)):
        dump = os.path.join(workdir, f"model_transfer_{label}_{name}.csv")
        jobs.append(({**arguments, "mode": "transfer", "settle_cycles": SETTLE_CYCLES,
                      "tone_cycles": TONE_CYCLES, "tone_ps": amplitude, "dump": dump,
                      "tones_hz": ",".join(f"{tone:g}" for tone in TONES_HZ)},
                     os.path.join(workdir, f"model_transfer_{label}_{name}.log")))
    return jobs


def transfer_gains(jobs):
    """|H| at every tone from the dumps of a pair of transfer runs."""
    runs = [read_dump(arguments["dump"], 3) for arguments, _ in jobs]
    (tone, times, outputs), (quiet_tone, quiet_times, quiet_outputs) = runs
    if tone.size != quiet_tone.size or np.any(times != quiet_times):
        raise MeasureError("the runs with and without tones did not step together")
    gains = []
    for frequency in TONES_HZ:
        inside = np.isclose(tone, frequency)
        transfer_value = lock_in(times[inside], outputs[inside], quiet_outputs[inside], frequency,
                                 TONE_PS * 1e-12)
        gains.append(abs(transfer_value))
    return gains


def noise_settings(blocks):
    """Plant settings in ps from the blocks' figures in seconds."""
    names = {"receiver_jitter_ps": "rx_jitter_s", "detector_offset_ps": "detector_offset_s",
             "detector_noise_ps": "detector_noise_s", "detector_aperture_ps": "detector_aperture_s",
             "detector_hysteresis_ps": "detector_hysteresis_s", "divider_delay_ps": "divider_delay_s",
             "divider_jitter_ps": "divider_jitter_s", "dco_jitter_ps": "dco_cycle_jitter_s"}
    settings = {}
    values = {}
    for setting, key in names.items():
        value = blocks.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"blocks have no figure {key}")
        values[setting] = value

    # The plant keeps the last decision inside the hysteresis and tosses a coin inside the
    # aperture, which the blocks give apart.
    values["detector_hysteresis_ps"] = abs(values["detector_hysteresis_ps"])
    if values["detector_aperture_ps"] < 0:
        raise MeasureError("the detector's aperture is negative")
    for setting, value in values.items():
        settings[setting] = f"{value * 1e12:.6g}"
    corner = blocks.get("dco_flicker_corner_hz")
    if not isinstance(corner, (int, float)) or not math.isfinite(corner) or corner < 0:
        raise MeasureError("blocks have no figure dco_flicker_corner_hz")
    settings["dco_flicker_corner_hz"] = f"{corner:.6g}"
    return settings


def scenario_start(table, f_ref):
    """Start arguments of the tracking runs, and the operating point that the table gives."""
    band, level, gain = operating_point(table, DIVIDE * f_ref)
    beta = TRACKING_STEP / lsb_time(table, band, level, f_ref)
    start = {}
    if not COLD_START:
        start = {"band": band, "level": f"{level:.6f}", "beta": f"{beta:.6f}",
                 "alpha": f"{beta / ALPHA_RATIO:.8f}"}
    return start, dict(band=band, level=level, gain_hz=gain)


def reference_settings(settings, f_ref):
    """Plant settings at one reference frequency.

    The blocks give the DCO's jitter over 10 ns and the plant takes it over a reference period.
    """
    settings = dict(settings)
    settings["dco_jitter_ps"] = f"{float(settings['dco_jitter_ps']) * math.sqrt(NOMINAL_F_REF / f_ref):.6g}"
    return settings


def never_locked(text, limit_cycles):
    """True when a lock run's output shows a run to its limit without lock, and no other fault."""
    fatals = VERILATOR_FATAL.findall(text)
    return (re.findall(r"^lock_us = (.*)$", text, re.M) == [f"none within {limit_cycles} cycles"]
            and len(fatals) == 1 and fatals[0].endswith("rioma_model: no lock")
            and "FATAL" not in text)


def cold_start(program, arguments, log_path):
    """Lock time in us of one cold start from en, or None when the model never locks."""
    try:
        text = run_model(program, arguments, log_path)
    except MeasureError:
        if os.path.isfile(log_path):
            with open(log_path) as handle:
                if never_locked(handle.read(), arguments["lock_limit_cycles"]):
                    return None
        raise
    return figures(text, ["lock_us"])["lock_us"]


def limit_us(f_ref):
    return LOCK_LIMIT_CYCLES / f_ref * 1e6


def quiet_lock_times(program, workdir, table_path, f_refs=F_REFS, settle_s=0.0):
    """Lock from en without noise at every reference, which needs the table and the tank alone."""
    times = {}
    for f_ref in f_refs:
        name = f"{f_ref / 1e6:g}"
        times[f_ref] = [cold_start(program, {"table": table_path, "f_ref_hz": f"{f_ref:.6g}", "seed": SEED,
                                             "tank_settle_ps": f"{settle_s * 1e12:.6g}",
                                             "mode": "lock", "trim_offset_lsb": 0,
                                             "lock_limit_cycles": LOCK_LIMIT_CYCLES, "cycles": 16},
                                   os.path.join(workdir, f"model_lock_quiet_{name}.log"))]
    return times


def lock_times(program, workdir, table_path, settings, f_ref, log):
    """Lock from en, plain and with the integrator moved after the trim; None where it never locks."""
    name = f"{f_ref / 1e6:g}"
    common = {"table": table_path, "f_ref_hz": f"{f_ref:.6g}", "seed": SEED}
    times = []
    for offset in (0, TRIM_OFFSET_LSB):
        times.append(cold_start(program, {**common, **reference_settings(settings, f_ref), "mode": "lock",
                                          "trim_offset_lsb": offset, "lock_limit_cycles": LOCK_LIMIT_CYCLES,
                                          "cycles": 512},
                                os.path.join(workdir, f"model_lock_{name}_offset{offset}.log")))
        if times[-1] is None:
            log(f"model at {name} MHz: no lock within {LOCK_LIMIT_CYCLES} cycles with the integrator moved "
                f"{offset} LSB after the trim")
            return times
    log(f"model at {name} MHz: lock in {times[0]:.3f} us, {times[1]:.3f} us with the integrator moved "
        f"{TRIM_OFFSET_LSB} LSB after the trim")
    return times


def worst_lock(locks):
    """Worst lock time over the references, a run that never locked counting as its limit."""
    return worst(limit_us(f_ref) if time is None else time
                 for f_ref, times in locks.items() for time in times)


def report_no_lock(workdir, locks, how, began):
    """Figures of a run whose loop never locked at some reference: lock_us alone."""
    for f_ref, times in locks.items():
        if None in times:
            log(f"model at {f_ref / 1e6:g} MHz: no lock {how} within {LOCK_LIMIT_CYCLES} cycles "
                f"({limit_us(f_ref):.2f} us)")
    log("model bench: the tracking scenarios need a locked loop and were not run")
    summary = {"lock_us": worst_lock(locks)}
    with open(os.path.join(workdir, "model_figures.json"), "w") as handle:
        json.dump({"summary": summary, "no_lock": how,
                   "lock_us_by_reference": {f"{key:g}": value for key, value in locks.items()}},
                  handle, indent=2, sort_keys=True)
    log_run_time(began)
    print(f"lock_us = {summary['lock_us']:.4f}")
    return 0


def model_corner(program, workdir, table_path, table, settings, f_ref, log):
    """The tracking scenarios at one reference frequency."""
    name = f"{f_ref / 1e6:g}"
    start, _ = scenario_start(table, f_ref)
    settings = reference_settings(settings, f_ref)
    common = {"table": table_path, "f_ref_hz": f"{f_ref:.6g}", "seed": SEED, **settings, **start}
    result = {}

    # OPERATING POINT AND NOISELESS LIMIT CYCLE
    dump = os.path.join(workdir, f"model_limit_{name}.csv")
    text = run_model(program, {**common, "mode": "track", "quiet": 1, "dump": dump,
                               "settle_cycles": SETTLE_CYCLES, "cycles": NOISE_CYCLES},
                     os.path.join(workdir, f"model_limit_{name}.log"))
    values = figures(text, ["error_pp_ps", "band", "level_mean"])
    ideal, output, _ = read_dump(dump, 3)
    if ideal.size != NOISE_CYCLES:
        raise MeasureError(f"{dump} holds {ideal.size} cycles, {NOISE_CYCLES} were run")
    result["limit_cycle_ps"] = integrated_jitter(output, f_ref) * 1e12
    band, code = int(values["band"]), int(round(values["level_mean"]))
    own_fraction = values["level_mean"] - math.floor(values["level_mean"])
    natural = dict(fraction=own_fraction, landed=own_fraction, dj_pp_ps=values["error_pp_ps"])

    # JOBS
    noise_jobs = []
    for mode, extra in (("rounded", {}), ("ideal", {"ideal_dac": 1})):
        dump = os.path.join(workdir, f"model_noise_{mode}_{name}.csv")
        noise_jobs.append(({**common, **extra, "mode": "track", "dump": dump, "settle_cycles": SETTLE_CYCLES,
                            "cycles": NOISE_CYCLES}, os.path.join(workdir, f"model_noise_{mode}_{name}.log")))
    # The fraction sweeps start in preset mode from the band and trimmed gear of the cold start
    # above, because a cold start with the DCO offset may choose the neighbouring band where two
    # bands reach the target.
    values = figures(text, ["beta_lsb", "alpha_lsb"])
    preset = {"band": band, "beta": f"{values['beta_lsb']:.6f}", "alpha": f"{values['alpha_lsb']:.8f}"}

    def preset_at(fraction):
        ratio = fraction_ratio(table, band, code, fraction, f_ref)
        return {**common, **preset, "level": f"{code + fraction:.6f}", "dco_ratio": f"{ratio:.10g}"}

    limit_jobs = [({**preset_at(fraction), "mode": "track", "quiet": 1, "settle_cycles": SETTLE_CYCLES // 2,
                    "cycles": LIMIT_CYCLES}, os.path.join(workdir, f"model_limit_{name}_fraction{fraction:g}.log"))
                  for fraction in LIMIT_FRACTIONS]
    tone_jobs = {fraction: [job for seed in TONE_SEEDS
                            for job in transfer_jobs(workdir, f"{name}_fraction{fraction:g}_seed{seed}",
                                                     {**preset_at(fraction), "seed": seed})]
                 for fraction in BANDWIDTH_FRACTIONS}
    every = noise_jobs + limit_jobs + [job for jobs in tone_jobs.values() for job in jobs]
    texts = run_jobs(program, every)
    noise_texts, texts = texts[:len(noise_jobs)], texts[len(noise_jobs):]
    limit_texts, tone_texts = texts[:len(limit_jobs)], texts[len(limit_jobs):]

    # RANDOM JITTER, ROUNDED AND IDEAL DAC
    for (arguments, _), text, mode in zip(noise_jobs, noise_texts, ("rounded", "ideal")):
        values = figures(text, ["error_rms_ps", "beta_lsb", "alpha_lsb", "band", "level", "lock_violations"])
        result[f"lock_violations_{mode}"] = int(values["lock_violations"])
        ideal, output, _ = read_dump(arguments["dump"], 3)
        if ideal.size != NOISE_CYCLES:
            raise MeasureError(f"{arguments['dump']} holds {ideal.size} cycles, {NOISE_CYCLES} were run")
        if mode == "ideal":
            result["rj_sv_ideal_ps"] = integrated_jitter(output, f_ref) * 1e12
            result["sigma_ideal_ps"] = values["error_rms_ps"]
            continue
        result["rj_sv_ps"] = integrated_jitter(output, f_ref) * 1e12
        result["sigma_ps"] = values["error_rms_ps"]
        result["beta_lsb"] = values["beta_lsb"]
        result["alpha_lsb"] = values["alpha_lsb"]
        result["band"] = int(values["band"])
        result["level"] = values["level"]
        result["lsb_time_s"] = lsb_time(table, result["band"], result["level"], f_ref)

    # LIMIT CYCLE OVER THE FRACTION
    cases = [natural]
    for fraction, text in zip(LIMIT_FRACTIONS, limit_texts):
        values = figures(text, ["error_pp_ps", "level_mean"])
        fraction_landed = landed_fraction(values["level_mean"], code)
        if abs(fraction_landed - fraction) > LANDING_LSB:
            raise MeasureError(f"the run at fraction {fraction:g} and {name} MHz landed at {fraction_landed:.4f}")
        cases.append(dict(fraction=fraction, landed=fraction_landed, dj_pp_ps=values["error_pp_ps"]))
    result["limit_cases"] = cases
    worst_limit = worst_case(cases, "dj_pp_ps")
    result["dj_pp_ps"] = worst_limit["dj_pp_ps"]
    result["dj_pp_fraction"] = worst_limit["landed"]
    log(f"model at {name} MHz: limit cycle by fraction above code {code} of band {band}: "
        + ", ".join(f"{case['landed']:.4f} {case['dj_pp_ps']:.3f} ps" for case in cases))

    # TRANSFER OVER THE FRACTION
    cases = []
    for fraction in BANDWIDTH_FRACTIONS:
        jobs, texts = tone_jobs[fraction], tone_texts[:len(tone_jobs[fraction])]
        tone_texts = tone_texts[len(jobs):]
        levels = [figures(text, ["level_mean"])["level_mean"] for text in texts]
        gains = [transfer_gains(jobs[index:index + 2]) for index in range(0, len(jobs), 2)]
        fraction_landed = landed_fraction(float(np.mean(levels)), code)
        transfer_result = transfer_from_tones(TONES_HZ, gains)
        case = dict(transfer_result, fraction=fraction, landed=fraction_landed, gains_by_seed=gains,
                    bw_mhz=transfer_result["bandwidth_hz"] / 1e6)
        cases.append(case)
        log(f"model at {name} MHz, fraction {fraction_landed:.4f}: bw {case['bw_mhz']:.3f} MHz, peaking "
            f"{case['peaking_db']:.3f} dB; tones (MHz: mean dB, standard deviation over seeds): "
            + ", ".join(f"{tone / 1e6:g}: {mean:+.2f} {spread:.2f}" for tone, mean, spread
                        in zip(TONES_HZ, case["mean_db"], case["spread_db"])))
    result["transfer_cases"] = cases
    worst_band = min(cases, key=lambda case: min(case["bw_mhz"] - BANDWIDTH_LIMITS[0],
                                                 BANDWIDTH_LIMITS[1] - case["bw_mhz"]))
    result["bw_mhz"] = worst_bandwidth(case["bw_mhz"] for case in cases)
    result["bw_fraction"] = worst_band["landed"]
    result["bw_min_mhz"] = min(case["bw_mhz"] for case in cases)
    result["bw_max_mhz"] = max(case["bw_mhz"] for case in cases)
    worst_peak = worst_case(cases, "peaking_db")
    result["peaking_db"] = worst_peak["peaking_db"]
    result["peaking_fraction"] = worst_peak["landed"]

    # The fit only compares the detector's gain with 0.8/sigma and sets no figure.
    mean_gains = 10 ** (np.mean([case["mean_db"] for case in cases], axis=0) / 20)
    detector_gain = fit_detector_gain(TONES_HZ, mean_gains, f_ref, result["beta_lsb"], result["alpha_lsb"],
                                      result["lsb_time_s"])
    result["detector_gain_per_ps"] = detector_gain * 1e-12
    log(f"model at {name} MHz: band {result['band']} level {result['level']:.2f}, "
        f"LSB time {result['lsb_time_s'] * 1e12:.3f} ps, "
        f"beta {result['beta_lsb']:.4f} LSB, sigma {result['sigma_ps']:.3f} ps, "
        f"dj {result['dj_pp_ps']:.3f} ps pp at fraction {result['dj_pp_fraction']:.4f}, "
        f"bw {result['bw_min_mhz']:.3f} to {result['bw_max_mhz']:.3f} MHz, "
        f"peaking {result['peaking_db']:.3f} dB at fraction {result['peaking_fraction']:.4f}, "
        f"rj {result['rj_sv_ps']:.3f} ps (ideal DAC {result['rj_sv_ideal_ps']:.3f}, "
        f"noiseless {result['limit_cycle_ps']:.3f}), detector gain {detector_gain * 1e-12:.3f} a ps against "
        f"{math.sqrt(2 / math.pi) / result['sigma_ps']:.3f} from sigma")
    return result


# MAIN

def log(message):
    print(message, file=sys.stderr)


def log_run_time(began):
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    log(f"run time {clock.time() - began:.0f} s, CPU time {cpu / 60:.1f} minutes")


def main():
    began = clock.time()
    try:
        header, netlist, workdir, vdd = measure.signoff_environment()
        import noise
        import noise_budget

        began_cpu = child_cpu()
        rows = dco.sweep(short_table_settings(), os.path.join(workdir, "dco"), header, netlist)
        log(f"DCO sweep took {child_cpu() - began_cpu:.0f} s of CPU")
        time, columns = measure.read_wrdata(os.path.join(workdir, "dco", "dco_sweep.txt"),
                                            ["tank", "supply", "core", "headroom"])
        settle_s, steps = tank_settling(time, columns["tank"], short_table_settings(), dco.START, dco.SETTLE,
                                        dco.WINDOW)
        del time, columns
        log("tank settling after the fine steps: "
            + ", ".join(f"band {step['band']} code {step['old_code']} to {step['code']} {step['tau_s'] * 1e12:.0f} ps"
                        for step in steps) + f", median {settle_s * 1e12:.0f} ps")
        table_path = os.path.join(workdir, "model_table.csv")
        write_table(table_path, rows)
        table = fit_table(rows)
        band, level, gain = operating_point(table, TARGET_HZ)
        code = int(round(level))
        log(f"DCO table: {len(rows)} points, {gain / 1e6:.4f} MHz a LSB at band {band} level {level:.2f}")
        program = build_model(workdir)
        began_cpu = child_cpu()

        # A cold start without noise needs the table alone, so it runs ahead of the noise
        # characterisation. A loop that never locks there ends the run with lock_us at the run's
        # limit, because the tracking scenarios mean nothing without lock.
        if COLD_START:
            quiet = quiet_lock_times(program, workdir, table_path, settle_s=settle_s)
            if any(None in times for times in quiet.values()):
                return report_no_lock(workdir, quiet, "without noise", began)
            log("cold start without noise: lock in "
                + ", ".join(f"{times[0]:.3f} us at {f_ref / 1e6:g} MHz" for f_ref, times in quiet.items()))

        model_cpu = child_cpu() - began_cpu
        blocks = noise.characterise(os.path.join(workdir, "noise"), header, netlist, vdd, band, code)
        began_cpu = child_cpu()
        settings = noise_settings(blocks)
        settings["tank_settle_ps"] = f"{settle_s * 1e12:.6g}"
        with open(os.path.join(workdir, "blocks.json"), "w") as handle:
            json.dump(blocks, handle, indent=2, sort_keys=True)

        locks = {}
        if COLD_START:
            locks = {f_ref: lock_times(program, workdir, table_path, settings, f_ref, log) for f_ref in F_REFS}
            if any(None in times for times in locks.values()):
                return report_no_lock(workdir, locks, "with noise", began)
        results = {}
        for f_ref in F_REFS:
            result = model_corner(program, workdir, table_path, table, settings, f_ref, log)
            if COLD_START:
                result["lock_us"] = worst(locks[f_ref])
                result["lock_us_trim_offset"] = locks[f_ref][1]
            # The detector decides on the timing error plus its own noise, so both set its gain.
            sigma = math.hypot(result["sigma_ps"] * 1e-12, blocks["detector_noise_s"])
            loop = {"f_ref_hz": f_ref, "beta_lsb": result["beta_lsb"], "alpha_lsb": result["alpha_lsb"],
                    "lsb_time_s": result["lsb_time_s"], "sigma_s": sigma, "delay_cycles": LOOP_DELAY}
            budget = noise_budget.integrated_jitter(blocks, loop, f_low=JITTER_BAND[0],
                                                    f_high=min(JITTER_BAND[1], f_ref / 2))
            result["rj_ps"] = budget["total_s"] * 1e12
            result["rj_by_source_ps"] = {name: value * 1e12 for name, value in budget["by_source"].items()}
            # The model's output phase holds the sigma-delta's rounding and the decisions' own
            # quantization beside the device noise, so it is held against the budget with both.
            result["rj_quantization_ps"] = {name: value * 1e12 for name, value in budget["quantization"].items()}
            result["rj_with_quantization_ps"] = budget["with_quantization_s"] * 1e12
            result["rj_agree_rounded_pct"] = agreement(result["rj_sv_ps"], result["rj_with_quantization_ps"])
            # With an ideal DAC the sigma-delta's rounding is gone from the model, so the budget
            # keeps the decisions' quantization beside the device noise.
            result["rj_ideal_budget_ps"] = math.hypot(budget["total_s"], budget["quantization"]["decisions"]) * 1e12
            result["rj_agree_ideal_pct"] = agreement(result["rj_sv_ideal_ps"], result["rj_ideal_budget_ps"])
            result["rj_agree_pct"] = max(result["rj_agree_rounded_pct"], result["rj_agree_ideal_pct"])
            log(f"model at {f_ref / 1e6:g} MHz: rj {result['rj_sv_ps']:.3f} ps against a budget of "
                f"{result['rj_with_quantization_ps']:.3f} ps with the sigma-delta "
                f"({result['rj_agree_rounded_pct']:.1f} %), ideal DAC {result['rj_sv_ideal_ps']:.3f} ps against "
                f"{result['rj_ideal_budget_ps']:.3f} ps ({result['rj_agree_ideal_pct']:.1f} %)")
            results[f_ref] = result
        log(f"model runs took {model_cpu + child_cpu() - began_cpu:.0f} s of CPU")
    except (MeasureError, ImportError, OSError, KeyError, ValueError) as error:
        log(f"model bench: {error}")
        log_run_time(began)
        return 1

    bandwidths = [result["bw_mhz"] for result in results.values()]
    summary = {
        "bw_mhz": worst_bandwidth(bandwidths),
        "bw_min_mhz": min(result["bw_min_mhz"] for result in results.values()),
        "bw_max_mhz": max(result["bw_max_mhz"] for result in results.values()),
        "peaking_db": worst(result["peaking_db"] for result in results.values()),
        "tank_settle_ps": settle_s * 1e12,
        "rj_ps": worst(result["rj_ps"] for result in results.values()),
        "rj_with_quantization_ps": worst(result["rj_with_quantization_ps"] for result in results.values()),
        "rj_sv_ps": worst(result["rj_sv_ps"] for result in results.values()),
        "rj_sv_noiseless_ps": worst(result["limit_cycle_ps"] for result in results.values()),
        "rj_agree_pct": worst(result["rj_agree_pct"] for result in results.values()),
        "rj_agree_rounded_pct": worst(result["rj_agree_rounded_pct"] for result in results.values()),
        "rj_agree_ideal_pct": worst(result["rj_agree_ideal_pct"] for result in results.values()),
        "rj_sv_ideal_ps": worst(result["rj_sv_ideal_ps"] for result in results.values()),
        "dj_pp_ps": worst(result["dj_pp_ps"] for result in results.values()),
        "lock_violations": worst(result["lock_violations_rounded"] for result in results.values()),
        "sigma_ps": worst(result["sigma_ps"] for result in results.values()),
    }
    if COLD_START:
        summary["lock_us"] = worst(result["lock_us"] for result in results.values())
    with open(os.path.join(workdir, "model_figures.json"), "w") as handle:
        json.dump({"summary": summary, "by_reference": {f"{key:g}": value for key, value in results.items()}},
                  handle, indent=2, sort_keys=True)

    for figure, fraction, pick in (("dj_pp_ps", "dj_pp_fraction", max), ("peaking_db", "peaking_fraction", max)):
        f_ref, result = pick(results.items(), key=lambda item: item[1][figure])
        log(f"worst {figure} {result[figure]:.4f} at {f_ref / 1e6:g} MHz, fraction {result[fraction]:.4f}")
    f_ref, result = next((f_ref, result) for f_ref, result in results.items()
                         if result["bw_mhz"] == summary["bw_mhz"])
    log(f"worst bw_mhz {summary['bw_mhz']:.4f} at {f_ref / 1e6:g} MHz, fraction {result['bw_fraction']:.4f}")
    log_run_time(began)
    for name in FIGURES:
        if name in summary:
            print(f"{name} = {summary[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
