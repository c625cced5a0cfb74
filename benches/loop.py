"""Rioma loop on transistors: short DCO runs, the settling run, ten transistor cycles and the model."""

import csv
import glob
import os
import re
import resource
import subprocess
import sys
import time as clock

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_REF = 100e6
PERIOD = 1 / F_REF
DIVIDE = 32
DCO_PERIOD = PERIOD / DIVIDE   # one oscillator cycle at lock
BETA_LSB = 4
# KLU's pivots sent a kit varactor's model out of range 1.4 ns into the held run at tt once the
# receiver was resized (timestep too small at the fine bank's gate), while the sparse solver ran
# the same deck through, at about 30 % more CPU time.
LOOP_TRAN_OPTIONS = ".options method=trap"
ALPHA_LSB = BETA_LSB / 64
FRACTION_BITS = 18
PHASE_ERROR = 60e-12      # fb late at the first decision of the settling run
PHASE_STEP = 20e-12       # ref later from the second judged cycle on
FIRST_DECISION = 1        # index of the ref edge whose decision the logic takes first
# The integrator steps on the decision of the cycle before, so it also takes the first edge's
# decision, and a quarter period after an edge it holds every decision but the last two.
FIRST_INTEGRATED = 0
HOLD_CYCLES = 32
SETTLING_CYCLES = 300
FIRST_SETTLING_CYCLES = 56   # the longer run follows only when the lock rule is not met in these
CALIBRATION_CYCLES = 2
CLOCK_CYCLES = 8           # DCO cycles in one ck_sd cycle
JUDGED_CYCLES = 10
# The transistor cycles run long enough to show a recovery from the step 20 % slower than the
# model predicts from the same start, the most that the agreement rows allow, and never fewer than
# JUDGED_CYCLES nor more than MOST_CYCLES.
RECOVERY_ALLOWANCE = 1.2
MOST_CYCLES = 14
PREDICTED_CYCLES = 20
# The ten cycles start at least this far from the decision point, because the transistor run lands
# a few tenths of a ps from the settling run's error and a sharp detector then decides either way.
START_MARGIN = 2e-12
FULL_LOCK_CYCLES = 64     # whole transistor loop: cycles before the step
FULL_STEP_CYCLES = 20
# The held run ends once the start delay has its fb edge, up to two periods after the first decision
# (33.4 ns at slow), and the tank frequency fitted up to 35 ns lies within 0.03 LSB of a fit to 55 ns.
HELD_CYCLES = 3
HELD_FIRST_FIT = 2        # held-run edges before this one fall in the tank loads' settling
SLOPE_TOLERANCE = 0.2
COSIM = "build/rtl/rioma_cosim.vvp"
SETTLING = "build/rtl/rioma_settling_cosim.vvp"
MODEL_SOURCES = ["model/rioma_plant.sv", "model/rioma_model.sv"]
STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SETUP_END = 1e-9          # the shell writes its registers in the first 40 ps
COSIM_DELAY = 1e-12
BOARD_OFFSET = 0.9
BOARD_AMPLITUDE = 0.4     # 800 mVpp differential at the pins behind 50 ohm a side and 100 ohm on chip
SCAN_BANDS = (0, 5, 10, 15)
SCAN_SETTLE = 2e-9
SCAN_WINDOW = 2e-9
PRESET_CODES = (64, 128, 192)
# The AC-coupled tank loads settle with a time constant of about 5 ns at slow after every
# code step, so each fine code gets 10 ns before its window.
PRESET_SETTLE = 10e-9
PRESET_WINDOW = 3e-9
DRIVER_SOURCE = 1e3       # ohm between the settling run's bridges and the fb and fbb drivers' inputs
# The detector search halves a bracket of fb - ref at the detector's pins every cycle. The bracket
# holds the decision points seen so far (-23 to +2 ps) with room on both sides, and seven halvings
# leave 0.9 ps, about the settling run's own aperture.
SEARCH_LOW = -72e-12
SEARCH_HIGH = 40e-12
SEARCH_CYCLES = 7
SEARCH_SOURCE = "rtl/cosim/rioma_oscillator_cosim.sv"


# PRESET FILE

def preset_words(band, level, beta, alpha):
    """Register words of preset mode: control, band, integral, fraction, beta and alpha in 6.18."""
    if not 0 <= band <= 15 or not 0 <= level < 256:
        raise MeasureError(f"preset out of range: band {band}, level {level}")
    fixed = int(round(level * 2 ** FRACTION_BITS))
    integral, fraction = fixed >> FRACTION_BITS, (fixed >> 2) & 0xFFFF
    beta_fixed = int(round(beta * 2 ** FRACTION_BITS))
    alpha_fixed = int(round(alpha * 2 ** FRACTION_BITS))
    words = [1, band, integral, fraction,
             beta_fixed & 0xFFFF, beta_fixed >> 16, alpha_fixed & 0xFFFF, alpha_fixed >> 16]
    return words + [0] * (16 - len(words))


def integrator_after(level, alpha, samples):
    """Integrator level after the logic has taken the given early samples, as the preset keeps it."""
    fixed = int(round(level * 2 ** FRACTION_BITS)) & ~3
    step = int(round(alpha * 2 ** FRACTION_BITS))
    for sample in samples:
        if sample not in (0, 1):
            raise MeasureError(f"early sample {sample} is not 0 or 1")
        fixed = min(max(fixed + (step if sample else -step), 0), 256 * 2 ** FRACTION_BITS - 1)
    return fixed / 2 ** FRACTION_BITS


# EDGES AND PHASE

def pair_edges(reference, feedback, period):
    """Phase error t_fb - t_ref for every reference edge that has an fb edge within half a period."""
    reference = np.asarray(reference)
    feedback = np.asarray(feedback)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair")
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < period / 2:
            errors.append(nearest - edge)
        else:
            errors.append(np.nan)
    return np.array(errors)


def decisions(time, early, sample_times, threshold):
    """early sampled at the given times (the logic samples on ref's falling edge)."""
    if len(sample_times) == 0:
        raise MeasureError("no sampling edges")
    values = np.interp(sample_times, time, early)
    return (values > threshold).astype(int)


def count_errors(feedback_edges, oscillator_edges, divide=DIVIDE):
    """Reference cycles, between successive fb edges, whose oscillator cycle count is not divide."""
    feedback_edges = np.asarray(feedback_edges)
    oscillator_edges = np.asarray(oscillator_edges)
    if feedback_edges.size < 2:
        raise MeasureError("fewer than two fb edges")
    counts = np.histogram(oscillator_edges, bins=feedback_edges)[0]
    return int(np.sum(counts != divide)), counts


def transition_time(time, signal, low, high, edge, after):
    """10 to 90 % time of the first edge of a signal after a given time."""
    time = np.asarray(time)
    signal = np.asarray(signal)
    first_level, last_level = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
    span = high - low
    start = measure.crossings(time, signal, low + first_level * span, edge)
    start = start[start > after]
    if start.size == 0:
        raise MeasureError(f"no {edge} edge after {after:.4g} s")
    stop = measure.crossings(time, signal, low + last_level * span, edge)
    stop = stop[stop > start[0]]
    if stop.size == 0:
        raise MeasureError(f"the {edge} edge after {after:.4g} s does not finish")
    return stop[0] - start[0]


def wrapped_delay(later, earlier, period):
    """Delay from each earlier edge to the next later edge, taken modulo one period."""
    later = np.asarray(later)
    earlier = np.asarray(earlier)
    if later.size == 0 or earlier.size == 0:
        raise MeasureError("no edges for a delay")
    delays = []
    for edge in later:
        before = earlier[earlier <= edge]
        if before.size:
            delays.append((edge - before[-1]) % period)
    if not delays:
        raise MeasureError("no earlier edge before any later edge")
    return float(np.median(delays))


# DETECTOR DECISION POINT

def decision_point(errors, early):
    """Phase error at which the detector's decision turns, and its aperture.

    early = 1 should hold below the point and 0 above it. The point is the middle of the
    interval of thresholds that explain the decisions with the fewest exceptions. The
    aperture is the furthest that an exception lies from the point, or half the interval
    where there is none.
    """
    errors = np.asarray(errors, dtype=float)
    early = np.asarray(early)
    if errors.size != early.size or errors.size == 0:
        raise MeasureError("errors and decisions must be equal and not empty")
    if np.any(~np.isfinite(errors)):
        raise MeasureError("a phase error is missing")
    if early.min() == early.max():
        raise MeasureError("early never changes, so the decision point is not seen")
    values = np.unique(errors)
    candidates = np.concatenate([[values[0] - 1e-12], (values[:-1] + values[1:]) / 2, [values[-1] + 1e-12]])
    misses = np.array([np.sum((early == 1) & (errors >= x)) + np.sum((early == 0) & (errors < x))
                       for x in candidates])
    best = np.nonzero(misses == misses.min())[0]
    low = values[best[0] - 1] if best[0] > 0 else values[0]
    high = values[best[-1]] if best[-1] < values.size else values[-1]
    point = (low + high) / 2
    wrong = ((early == 1) & (errors >= point)) | ((early == 0) & (errors < point))
    aperture = max((high - low) / 2, float(np.max(np.abs(errors[wrong] - point))) if np.any(wrong) else 0.0)
    return point, aperture


def sign_errors(errors, early, point, aperture):
    """Decisions that disagree with the error's side of the decision point, beyond the aperture."""
    errors = np.asarray(errors, dtype=float)
    early = np.asarray(early)
    if errors.size != early.size:
        raise MeasureError("errors and decisions differ in length")
    clear = np.abs(errors - point) > aperture
    return int(np.sum(clear & (early != (errors < point).astype(int))))


def transistor_point(errors, early, point, band, aperture):
    """Decision point of the transistor cycles, and the decisions that no threshold explains.

    The detector's decision point moves with the shape of fb's edges, so the settling run's
    behavioural edges place it a few tenths of a ps (tt) to a few ps (slow) from where the
    transistor divider's edges do. The point is taken from the cycles' own decisions: the
    threshold within the lock band of the settling run's point that leaves the fewest decisions
    of the wrong sign, early being 1 below it. Returns that threshold and its count.
    """
    errors = np.asarray(errors, dtype=float)
    early = np.asarray(early)
    if errors.size != early.size or errors.size == 0:
        raise MeasureError("errors and decisions differ in length")
    ordered = np.sort(errors)
    candidates = np.concatenate(([point], (ordered[1:] + ordered[:-1]) / 2,
                                 ordered - 2 * aperture, ordered + 2 * aperture))
    candidates = candidates[np.abs(candidates - point) <= band]
    best = None
    for threshold in candidates:
        wrong = sign_errors(errors, early, threshold, aperture)
        key = (wrong, abs(threshold - point))
        if best is None or key < best[0]:
            best = (key, float(threshold))
    return best[1], best[0][0]


# LOCK

def lock_band(beta_lsb, lsb_time):
    """Allowed phase error from the decision point when locked: 4 beta LSB times plus 10 ps."""
    return 4 * beta_lsb * lsb_time + 10e-12


def lock_cycle(errors, point, band, hold=HOLD_CYCLES):
    """Index of the first edge of the first run of hold errors inside the band, or None."""
    errors = np.asarray(errors, dtype=float)
    inside = np.abs(errors - point) <= band
    run = 0
    for index, flag in enumerate(inside):
        run = run + 1 if flag else 0
        if run == hold:
            return index - hold + 1
    return None


def mean_power(time, supply_current, supply, start, stop):
    """Mean power drawn from a supply source, whose current ngspice gives as negative."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the power window")
    return -supply * np.trapezoid(supply_current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


# CORRECTIONS

def tank_periods(time, tank, reference, settle=3e-9):
    """Thirty-two tank periods in every reference cycle, after the cycle's code has settled.

    Each is a line fitted to the tank's rising zero crossings from settle after the
    reference edge, where the code changes, to the next edge.
    """
    crossings = measure.crossings(time, tank, 0.0, "rise")
    periods = []
    for start, stop in zip(reference[:-1], reference[1:]):
        inside = crossings[(crossings > start + settle) & (crossings < stop)]
        if inside.size < 8:
            raise MeasureError(f"only {inside.size} tank crossings in the cycle at {start:.4g} s")
        periods.append(DIVIDE * np.polyfit(np.arange(inside.size), inside, 1)[0])
    return np.array(periods)


def corrections(feedback_edges, codes, samples, lsb_time, beta_lsb, periods=None):
    """Sign of every proportional correction at the detector, and its slope on the oscillator.

    codes[n] is the fine code during fb period n (edge n to n+1), and samples[n] the early
    decision at edge n, which sets the code of period n + 1. A code step of more than half of
    beta is a proportional one, because the ck_sd stage can move the banks a few hundred ps
    before the edge that starts a period and the mean code of a period then takes a share of
    the step. Such a step must follow the decision's sign, and must change the fb period two edges after the decision
    the same way. Its slope is the change of periods[n] (the oscillator's own period times
    32, the fb periods where none are given) against lsb_time a LSB. Returns the ratios and
    the count of steps of the wrong sign.
    """
    edges = np.asarray(feedback_edges, dtype=float)
    codes = np.asarray(codes, dtype=float)
    samples = np.asarray(samples)
    feedback_periods = np.diff(edges)
    periods = feedback_periods if periods is None else np.asarray(periods, dtype=float)
    if (feedback_periods.size < 2 or periods.size != feedback_periods.size or codes.size < periods.size
            or samples.size < periods.size - 1):
        raise MeasureError("too few fb periods, codes or decisions for the corrections")
    if lsb_time <= 0:
        raise MeasureError("the LSB time must be positive")
    ratios, wrong = [], 0
    for n in range(periods.size - 1):
        step = codes[n + 1] - codes[n]
        if abs(step) <= beta_lsb / 2:
            continue
        sign = 1 if samples[n] else -1
        if np.sign(step) != sign or np.sign(feedback_periods[n + 1] - feedback_periods[n]) != sign:
            wrong += 1
        ratios.append((periods[n + 1] - periods[n]) / (step * lsb_time))
    if not ratios:
        raise MeasureError("no proportional correction in the judged cycles")
    return np.array(ratios), wrong


# STEP RESPONSE

def step_figures(edge_times, errors, step):
    """Settling time and 10 to 90 % time of the recovery from a phase step.

    errors[0] is the error before the step and step the change that the step makes to it
    (fb - ref falls by the step when ref moves later). The recovery is 0 just after the step
    and 1 when the error is back at errors[0]. Times count from the first edge after the step
    and are interpolated linearly between edges; settling is the first return to 1.
    """
    times = np.asarray(edge_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < 3:
        raise MeasureError("the step response needs three edges or more")
    if np.any(~np.isfinite(errors)) or step == 0:
        raise MeasureError("the step response has a missing error or no step")
    recovery = 1 - (errors[1:] - errors[0]) / step
    after = times[1:] - times[1]

    def first_crossing(level):
        for n in range(recovery.size):
            if recovery[n] >= level:
                if n == 0:
                    return after[0]
                fraction = (level - recovery[n - 1]) / (recovery[n] - recovery[n - 1])
                return after[n - 1] + fraction * (after[n] - after[n - 1])
        raise MeasureError(f"the error does not recover to {level:.0%} of the step")

    rise = first_crossing(0.9) - first_crossing(0.1)
    if rise <= 0:
        raise MeasureError("the 10 to 90 % time is not positive")
    return first_crossing(1.0), rise


def receiver_delays(reference, delay, step, step_time):
    """Delay from the board's rising differential zero crossing to each ref edge.

    The board sine of board_source crosses zero rising a quarter period after delay and every
    period after that, each crossing later by step once it falls after step_time.
    """
    reference = np.asarray(reference, dtype=float)
    count = np.floor((reference - delay - PERIOD / 4) / PERIOD)
    board = delay + PERIOD / 4 + count * PERIOD
    board = np.where(board > step_time, board + step, board)
    board = np.where(board > reference, board - PERIOD, board)
    delays = reference - board
    first = delay + PERIOD / 4 - 1e-15
    if reference.size == 0 or np.any(board < first) or np.any(delays <= 0) or np.any(delays >= PERIOD):
        raise MeasureError("a ref edge has no board crossing within one period before it")
    return delays


def agreement(model, transistor):
    """Percent by which the model's figure misses the transistors'."""
    if transistor <= 0 or not np.isfinite(model):
        raise MeasureError("no transistor figure to compare with")
    return 100.0 * abs(model - transistor) / transistor


# TEN CYCLES

def judged_cycles(predicted_settle):
    """Transistor cycles to run for a step response that the model predicts recovers in predicted_settle.

    The settling time counts from the first edge after the step, edge 1.
    """
    if not np.isfinite(predicted_settle) or predicted_settle < 0:
        raise MeasureError(f"no predicted settling time: {predicted_settle}")
    recovered = 1 + int(np.ceil(RECOVERY_ALLOWANCE * predicted_settle / PERIOD - 1e-9))
    return int(min(max(JUDGED_CYCLES, recovered + 1), MOST_CYCLES))


def judge_cycles(errors, early, codes, feedback_edges, counts, settled_error, limit_cycle, point, aperture,
                 band, lsb_time, periods=None, beta_lsb=BETA_LSB):
    """Checks of the ten transistor cycles; every one must hold for lock."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3 or np.any(~np.isfinite(errors)):
        raise MeasureError("the judged cycles have a missing phase error")
    ratios, wrong = corrections(feedback_edges, codes, early, lsb_time, beta_lsb, periods)
    checks = {
        "count": bool(np.all(np.asarray(counts) == DIVIDE)),
        "first_error": abs(errors[0] - settled_error) <= limit_cycle,
        "early_sign": transistor_point(errors, early, point, band, aperture)[1] == 0,
        "correction_sign": wrong == 0,
        "correction_slope": bool(np.all(np.abs(ratios - 1) <= SLOPE_TOLERANCE)),
        "back_in_band": abs(errors[-1] - point) <= band,
    }
    return checks, ratios


# MODEL

def build_model(workdir):
    """The model of the loop, compiled from source into the run folder."""
    logic = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")), key=lambda path: not path.endswith("rioma_pkg.sv"))
    return compile_program(workdir, "rioma_model", "rioma_model",
                           logic + [os.path.join(ROOT, path) for path in MODEL_SOURCES])


def run_model(program, table_path, band, level, beta, alpha, phase, step, cycles, point, divider_delay,
              clock_delay):
    """The model's step mode from the same state; returns its phase errors and early decisions.

    The model decides early where the error plus its detector offset is negative, so the
    offset is the negative of the decision point.
    """
    command = ["vvp", "-n", program, "+mode=step", f"+table={table_path}", f"+band={band}",
               f"+level={level:.6f}", f"+beta={beta:.6f}", f"+alpha={alpha:.6f}", f"+phase_ps={phase * 1e12:.4f}",
               f"+step_ps={step * 1e12:.4f}", f"+cycles={cycles}", f"+f_ref_hz={F_REF:.6g}",
               f"+detector_offset_ps={-point * 1e12:.4f}", f"+divider_delay_ps={divider_delay * 1e12:.4f}",
               f"+clock_delay_ps={clock_delay * 1e12:.4f}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"the model did not run: {error}") from error
    if result.returncode != 0:
        raise MeasureError(f"the model exited with {result.returncode}: {result.stderr.strip()[:200]}")
    return parse_model(result.stdout, cycles)


def parse_model(text, cycles):
    """Lines `cycle N error_ps E early D code C` ending in DONE."""
    errors, early = [], []
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "DONE":
        raise MeasureError("the model's output does not end in DONE")
    for line in lines[:-1]:
        if not line.startswith("cycle "):
            continue
        fields = line.split()
        try:
            if len(fields) != 8 or fields[2] != "error_ps" or fields[4] != "early" or fields[6] != "code":
                raise ValueError(line)
            if int(fields[1]) != len(errors):
                raise ValueError(f"cycle {fields[1]} out of order")
            errors.append(float(fields[3]) * 1e-12)
            early.append(int(fields[5]))
        except ValueError as error:
            raise MeasureError(f"unreadable model line: {error}") from error
    if len(errors) != cycles:
        raise MeasureError(f"the model gave {len(errors)} cycles, not {cycles}")
    return np.array(errors), np.array(early)


# TUNING FIT

def nearest_band(scan, target):
    """Band whose mid-code frequency is nearest target, with 1/f^2 taken as linear in the band."""
    bands = sorted(scan)
    if len(bands) < 2:
        raise MeasureError("the band scan needs two bands or more")
    inverse = np.array([scan[band] ** -2 for band in bands])
    if not np.all(np.diff(inverse) > 0):
        raise MeasureError("frequency does not fall with band")
    slope, offset = np.polyfit(bands, inverse, 1)
    band = int(round((target ** -2 - offset) / slope))
    return min(max(band, 0), 15)


def choose_preset(table, target, extend=False):
    """Band and fractional fine code whose quadratic fit through the measured codes gives target.

    Returns band, level, the fine step in Hz a LSB at that level, and the fit's coefficients
    (highest power first, in Hz against the code). The band with the level nearest mid-scale
    wins. With extend, the fit may reach from the measured codes out to the ends of the fine range.
    """
    best = None
    bands = sorted({band for band, _ in table})
    for band in bands:
        codes = sorted(fine for other, fine in table if other == band)
        if len(codes) < 3:
            raise MeasureError(f"band {band} needs three fine codes")
        values = np.array([table[(band, code)] for code in codes])
        if not np.all(np.diff(values) < 0):
            raise MeasureError(f"frequency does not fall with fine code in band {band}")
        fit = np.polyfit(codes, values, 2)
        shifted = fit - np.array([0, 0, target])
        low, high = (0, 255) if extend else (codes[0], codes[-1])
        roots = [root.real for root in np.roots(shifted) if abs(root.imag) < 1e-9 and low <= root.real <= high]
        if not roots:
            continue
        if len(roots) != 1:
            raise MeasureError(f"no single fine code reaches the target in band {band}")
        level = roots[0]
        step = -np.polyval(np.polyder(fit), level)
        if best is None or abs(level - 127.5) < abs(best[1] - 127.5):
            best = (band, level, step, fit)
    if best is None:
        raise MeasureError(f"no band among {bands} reaches {target / 1e9:.4f} GHz")
    return best


def dco_curve(fit):
    """Fine codes 0 to 255 of the curve fitted through the short DCO runs."""
    values = np.polyval(fit, np.arange(256))
    if not np.all(np.diff(values) < 0):
        raise MeasureError("the fitted tuning curve does not fall with code")
    return values


def plant_delays(divider_delay, offset, dco_period):
    """Divider and ck_sd delays for the model's plant, from the transistors' fb delay and ck_sd offset.

    The plant starts a ck_sd rise at every eighth DCO crossing from an fb rise's own and needs
    its ck_sd delay under one DCO period. The divider's delay is known only modulo one DCO
    period, so whole periods are added to it until ck_sd rises offset after fb.
    """
    if not dco_period > 0 or not np.isfinite(divider_delay + offset):
        raise MeasureError("no DCO period or delays for the model's plant")
    total = (offset + divider_delay) % (CLOCK_CYCLES * dco_period)
    periods = int(np.floor(total / dco_period))
    clock = total - periods * dco_period
    return divider_delay + ((CLOCK_CYCLES - periods) % CLOCK_CYCLES) * dco_period, clock


def recentred_level(fit, code, frequency, target):
    """Fine level at which the fitted curve, moved through frequency at code, gives target."""
    moved = np.array(fit, dtype=float)
    moved[-1] += frequency - np.polyval(fit, code) - target
    roots = [root.real for root in np.roots(moved) if abs(root.imag) < 1e-9 and 0 <= root.real < 255]
    if len(roots) != 1:
        raise MeasureError(f"no single fine level reaches the target after recentring at code {code}")
    return roots[0]


def level_error(first_period, held_code, level, lsb_time):
    """Level less the transistors' own lock level, from the oscillator's period (times 32) at a held code."""
    if lsb_time <= 0 or not np.isfinite(first_period):
        raise MeasureError("no period or LSB time for the level check")
    return level - held_code + (first_period - PERIOD) / lsb_time


# DECKS

def logic_outputs():
    return ([f"band{bit}" for bit in (3, 2, 1, 0)] + [f"fine_t{unit}" for unit in range(dco.FINE_UNITS - 1, -1, -1)]
            + [f"fine_b{bit}" for bit in range(dco.FINE_BITS - 1, -1, -1)] + [f"code{bit}" for bit in range(7, -1, -1)]
            + [f"integral{bit}" for bit in range(7, -1, -1)] + ["preset_loaded"])


def continued(opening, names, closing, width=8):
    """A long pin list on continuation lines."""
    rows = [" ".join(names[index:index + width]) for index in range(0, len(names), width)]
    return [f"{opening} {rows[0]}"] + [f"+ {row}" for row in rows[1:]] + [f"+ {closing}"]


def board_source(name, node, sign, delay, step, step_time):
    """Board sine resting at its negative peak until delay; ref moves later by step at step_time.

    The step falls on a negative peak, where the sine is flat, so the source stays continuous.
    """
    amplitude = sign * BOARD_AMPLITUDE
    argument = f"2*pi*{F_REF:g}*(time - {delay:.6g} - {step:.6g}*u(time - {step_time:.6g})) - pi/2"
    return (f"b{name} {node} 0 v = time < {delay:.6g} ? {BOARD_OFFSET - amplitude:g} : "
            f"{BOARD_OFFSET:g} + {amplitude:g}*sin({argument})")


def board_lines(delay, step=0.0, step_time=None):
    step_time = delay + 1e-6 if step_time is None else step_time
    return ["* BOARD REFERENCE",
            board_source("board_p", "board_p", 1, delay, step, step_time),
            board_source("board_n", "board_n", -1, delay, step, step_time),
            "rboard_p board_p refp 50",
            "rboard_n board_n refn 50"]


def logic_lines(preset_path, supply):
    half = supply / 2
    outputs = logic_outputs()
    lines = ["* LOGIC",
             "* ck_sd reaches the logic through its bridge up to one time step late. It only clocks the",
             "* fine code's changes, about 1.2 ns from the synchroniser's edge, and no figure is timed on it.",
             "ainputs [ref ck_sd fb early en] [d_ref d_ck_sd d_fb d_early d_en] input_bridge",
             f".model input_bridge adc_bridge in_low={half:g} in_high={half:g} rise_delay=1e-12 fall_delay=1e-12"]
    lines += continued("alogic [d_ref d_ck_sd d_fb d_early d_en] [", [f"d_{name}" for name in outputs],
                       "] logic")
    lines.append(f'.model logic d_cosim simulation="ivlng" '
                 f'sim_args=["{os.path.join(ROOT, COSIM)}" "+preset:{preset_path}"] delay={COSIM_DELAY:g}')
    recorded = [name for name in outputs if name.startswith(("code", "integral", "preset"))]
    lines += continued("aoutputs [", [f"d_{name}" for name in recorded], "]")
    lines += continued("+ [", recorded, "] output_bridge")
    lines.append(f".model output_bridge dac_bridge out_low=0 out_high={supply:g} out_undef={half:g} "
                 "t_rise=50p t_fall=50p")
    return lines


def code_pin_lines(supply):
    """The logic's band and fine pins onto the DCO's code pins."""
    half = supply / 2
    pins = [name for name in logic_outputs() if name.startswith(("band", "fine"))]
    lines = continued("acodes [", [f"d_{name}" for name in pins], "]")
    lines += continued("+ [", pins, "] code_bridge")
    lines.append(f".model code_bridge dac_bridge out_low=0 out_high={supply:g} out_undef={half:g} "
                 "t_rise=50p t_fall=50p")
    return lines


def decoded(name, bits, half):
    return " + ".join(f"{2 ** bit}*(v({name}{bit}) gt {half:g})" for bit in range(bits))


def bank_code(half):
    """The fine code on the DCO's own pins, thermometer units of 16 and binary bits."""
    units = [f"16*(v(fine_t{unit}) gt {half:g})" for unit in range(dco.FINE_UNITS)]
    return " + ".join(units + [f"{2 ** bit}*(v(fine_b{bit}) gt {half:g})" for bit in range(dco.FINE_BITS)])


def write_loop_deck(path, header, netlist, preset_path, supply, delay, stop, data_path, step=0.0, step_time=None):
    """The whole transistor loop: board source, rioma_top, serializer clock entry and the logic."""
    half = supply / 2
    drivers = output_drivers(netlist)[1]
    lines = [
        "rioma transistor loop",
        f".include {header}",
        f".include {netlist}",
        *spice.frontend_lines(netlist),
        f".include {os.path.join(ROOT, 'circuits', 'rioma_top.spice')}",
        f".include {STANDARD_CELLS}",
        "",
        "* SUPPLIES",
        "vsupply vdd 0 {vdd}",
        "vserializer vdd_serializer 0 {vdd}",
        "ven en 0 {vdd}",
        "",
        *board_lines(delay, step, step_time),
        "",
        "* RIOMA",
        "xtop refp refn ser_clk early ref fb ck_sd " + " ".join(dco.CODE_PINS) + " en vdd 0 rioma_top",
        "",
        "* SIGMA-DELTA CLOCK TREE",
        "vlogic vdd_logic 0 {vdd}",
        "xsd_clock ck_sd 0 0 vdd_logic vdd_logic sd_clock sky130_fd_sc_hd__clkbuf_8",
        "",
        "* SERIALIZER CLOCK ENTRY",
        "cwire_ser ser_clk 0 20f",
        "xentry ser_clk 0 0 vdd_serializer vdd_serializer entry_out sky130_fd_sc_hd__clkinv_16",
        "cload entry_out 0 60f",
        "",
        *logic_lines(preset_path, supply),
        *code_pin_lines(supply),
        "",
        LOOP_TRAN_OPTIONS,
        ".ic v(xtop.outp)=1.0 v(xtop.outn)=0.6",
        f".tran {dco.MAX_STEP:g} {stop:.6g} 0 {dco.MAX_STEP:g}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "let tank = v(xtop.outp) - v(xtop.outn)",
        "let supply = i(vsupply)",
        f"let code = {decoded('code', 8, half)}",
        f"let integral = {decoded('integral', 8, half)}",
        f"let bank = {bank_code(half)}",
        f"wrdata {data_path} v(ref) v(fb) v(xtop.fbb) v(early) tank supply v(preset_loaded) code integral "
        + " ".join(f"v(xtop.xsynth.xdiv16.{drivers[output]})" for output in ("fb", "fbb")) + " v(ck_sd) bank",
        ".endc",
        ".end",
    ]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


def output_drivers(netlist):
    """tspc_div16's fb and fbb drivers from the netlist, as a subcircuit, and the node that drives each.

    A driver is either a device whose drain is fb or fbb or an instance of
    tspc_div16_driver whose output is, and the netlist must then hold that cell.
    """
    text = spice.read_netlist(netlist)
    body = spice.subcircuit(text, "tspc_div16")
    if body is None:
        raise MeasureError("the netlist holds no tspc_div16")
    joined = []
    for line in body:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    devices = []
    inputs = {}
    for line in joined:
        fields = line.split()
        if not line.lower().startswith("x") or len(fields) < 6:
            continue
        if fields[-1].lower() == "tspc_div16_driver":
            output, gate = fields[2], fields[1]
        else:
            output, gate = fields[1], fields[2]
        if output in ("fb", "fbb"):
            devices.append(line)
            inputs.setdefault(output, set()).add(gate)
    if set(inputs) != {"fb", "fbb"} or any(len(nodes) != 1 for nodes in inputs.values()):
        raise MeasureError("tspc_div16 has no single driver input for each of fb and fbb")
    inputs = {output: nodes.pop() for output, nodes in inputs.items()}
    if inputs["fb"] == inputs["fbb"] or set(inputs.values()) & {"fb", "fbb"}:
        raise MeasureError("tspc_div16's fb and fbb drivers do not take two inputs of their own")
    if any(line.split()[-1].lower() == "tspc_div16_driver" for line in devices) \
            and spice.subcircuit(text, "tspc_div16_driver") is None:
        raise MeasureError("the netlist holds no tspc_div16_driver")
    lines = [f".subckt fb_drivers {inputs['fb']} {inputs['fbb']} fb fbb vdd vss", *devices, ".ends fb_drivers"]
    return lines, inputs


def front_end_lines(header, netlist, title):
    """Bias, receiver and detector as transistors, with fb and fbb from copies of the divider's drivers."""
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        *spice.frontend_lines(netlist),
        "",
        "* SUPPLIES",
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "",
        *board_lines(0.0),
        "",
        "* BIAS AND FRONT END",
        "xbias en ib_rx ib_dco ib_div vdd 0 bias",
        "xfront refp refn fb fbb early ref ib_rx vdd 0 frontend",
        "cwire_fb fb 0 20f",
        "cwire_fbb fbb 0 20f",
        "cwire_ref ref 0 10f",
        "* The DCO and divider reference diodes stay as the bias block's loads.",
        "xdco_diode ib_dco ib_dco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xdiv_diode ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]


def driver_lines(netlist, supply, oscillator):
    """Bridges from d_fb_model and d_fbb_model onto the drivers' inputs."""
    half = supply / 2
    return [
        "* fb and fbb come from copies of the divider's own drivers, because the detector's decision point",
        "* follows the shape of their edges and the drivers' output impedance. Each bridge is inverted.",
        "atrue [d_fb_model] [true_drive] true_bridge",
        f".model true_bridge dac_bridge out_low={supply:g} out_high=0 out_undef={half:g} "
        f"t_rise={oscillator['true_ramp']:.6g} t_fall={oscillator['true_ramp']:.6g}",
        f"rtrue true_drive driver_true {DRIVER_SOURCE:g}",
        "acomplement [d_fbb_model] [complement_drive] complement_bridge",
        f".model complement_bridge dac_bridge out_low={supply:g} out_high=0 out_undef={half:g} "
        f"t_rise={oscillator['complement_ramp']:.6g} t_fall={oscillator['complement_ramp']:.6g}",
        f"rcomplement complement_drive driver_complement {DRIVER_SOURCE:g}",
        *output_drivers(netlist)[0],
        "xdrivers driver_true driver_complement fb fbb vdd 0 fb_drivers",
    ]


def write_settling_deck(path, header, netlist, preset_path, supply, stop, data_path, oscillator):
    """Bias, receiver and detector as transistors; the logic and a fitted oscillator in d_cosim."""
    half = supply / 2
    arguments = " ".join(f'"+{key}={value:.12g}"' for key, value in oscillator["plusargs"].items())
    recorded = ["fitted", "decision"] + [f"code{bit}" for bit in range(7, -1, -1)] \
        + [f"integral{bit}" for bit in range(7, -1, -1)] + ["preset_loaded"]
    lines = [
        *front_end_lines(header, netlist, "rioma settling run"),
        "",
        "* LOGIC, OSCILLATOR AND DIVIDER",
        "* ck_sd runs inside the oscillator's module, which hands it to the logic without a bridge.",
        "ainputs [ref early en] [d_ref d_early d_en] input_bridge",
        f".model input_bridge adc_bridge in_low={half:g} in_high={half:g} rise_delay=1e-12 fall_delay=1e-12",
        *continued("alogic [d_ref d_early d_en] [d_fb_model d_fbb_model",
                   [f"d_{name}" for name in recorded], "] settling"),
        f'.model settling d_cosim simulation="ivlng" sim_args=["{os.path.join(ROOT, SETTLING)}" '
        f'"+preset:{preset_path}" {arguments}] delay={COSIM_DELAY:g}',
        *driver_lines(netlist, supply, oscillator),
        *continued("aoutputs [", [f"d_{name}" for name in recorded], "]"),
        *continued("+ [", recorded, "] output_bridge"),
        f".model output_bridge dac_bridge out_low=0 out_high={supply:g} out_undef={half:g} t_rise=50p t_fall=50p",
        "",
        LOOP_TRAN_OPTIONS,
        f".tran {dco.MAX_STEP:g} {stop:.6g} 0 {dco.MAX_STEP:g}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "let supply = i(vsupply)",
        f"let code = {decoded('code', 8, half)}",
        f"let integral = {decoded('integral', 8, half)}",
        f"wrdata {data_path} v(ref) v(fb) v(fbb) v(early) v(fitted) supply v(preset_loaded) code integral "
        "v(decision)",
        ".endc",
        ".end",
    ]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


def write_search_deck(path, header, netlist, program, supply, stop, data_path, oscillator, search):
    """The settling run's front end and drivers, with fb placed by the detector search."""
    half = supply / 2
    arguments = " ".join(f'"+{key}={value:.12g}"' for key, value in search.items())
    lines = [
        *front_end_lines(header, netlist, "rioma detector search"),
        "",
        "* SEARCH",
        "* The search sees ref and early through bridges, which only moves where it places fb.",
        "* Every phase is read on the detector's own pins.",
        "ainputs [ref early] [d_ref d_early] input_bridge",
        f".model input_bridge adc_bridge in_low={half:g} in_high={half:g} rise_delay=1e-12 fall_delay=1e-12",
        "asearch [d_ref d_early] [d_fb_model d_fbb_model] search",
        f'.model search d_cosim simulation="ivlng" sim_args=["{program}" {arguments}] delay={COSIM_DELAY:g}',
        *driver_lines(netlist, supply, oscillator),
        "",
        LOOP_TRAN_OPTIONS,
        f".tran {dco.MAX_STEP:g} {stop:.6g} 0 {dco.MAX_STEP:g}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {data_path} v(ref) v(fb) v(fbb) v(early) v(true_drive) v(complement_drive)",
        ".endc",
        ".end",
    ]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


LOOP_WAVES = ["ref", "fb", "fbb", "early", "tank", "supply", "loaded", "code", "integral", "driver_true",
              "driver_complement", "ck_sd", "bank"]
SETTLING_WAVES = ["ref", "fb", "fbb", "early", "fitted", "supply", "loaded", "code", "integral", "decision"]
SEARCH_WAVES = ["ref", "fb", "fbb", "early", "true_drive", "complement_drive"]


# RUNS

def preset_search(workdir, header, netlist, target):
    """Short DCO runs: the band from mid-code points across the bank, then three fine codes in it."""
    rows = dco.sweep([(band, 128) for band in SCAN_BANDS], os.path.join(workdir, "preset_scan"),
                     header, netlist, settle=SCAN_SETTLE, window=SCAN_WINDOW)
    scan = {band: frequency for band, _, frequency in rows}
    band = nearest_band(scan, target)
    rows = dco.sweep([(band, fine) for fine in PRESET_CODES], os.path.join(workdir, "preset_fine"),
                     header, netlist, settle=PRESET_SETTLE, window=PRESET_WINDOW)
    return choose_preset({(band, fine): frequency for band, fine, frequency in rows}, target, extend=True), scan


def check_log(text, setup_end=SETUP_END):
    spice.check_cosim(text, setup_end)


def check_settling_log(text, longest=dco.MAX_STEP):
    """As check_log, but the shim may run ahead of ngspice by at most one time step.

    The oscillator schedules its own fb edges, so Icarus runs to the next edge while ngspice
    may still reject the step that reaches it. Only the logic's inputs (ref, early, en) then
    arrive up to one step late, which moves no decision: early is sampled half a period after
    it settles. A larger reversal fails the run.
    """
    kept = []
    for line in text.splitlines():
        reversal = spice.REVERSAL.search(line)
        if reversal:
            ahead, behind = (float(value) for value in re.findall(r"\(([-+0-9.eE]+)->([-+0-9.eE]+)\)", line)[0])
            if ahead - behind > longest:
                raise MeasureError(f"the logic ran {ahead - behind:.3g} s ahead of ngspice: {line.strip()}")
            continue
        kept.append(line)
    spice.check_cosim("\n".join(kept), SETUP_END)


def write_preset(path, words):
    with open(path, "w") as handle:
        handle.write("\n".join(f"{word:04x}" for word in words) + "\n")


def simulate(workdir, name, supply, writer, waves, check=check_log):
    """Write a deck with writer(deck, data), run it and read its waves."""
    deck_path = os.path.join(workdir, f"{name}.sp")
    data_path = os.path.join(workdir, f"{name}.txt")
    if os.path.exists(data_path):
        os.remove(data_path)
    writer(deck_path, data_path)
    spice.run_ngspice(deck_path, os.path.join(workdir, f"{name}.log"), check=check)
    time, columns = measure.read_wrdata(data_path, waves)
    if np.max(columns["loaded"]) < supply / 2:
        raise MeasureError(f"{name}: the logic did not load its preset")
    return time, columns


def edges(time, waves, supply):
    half = supply / 2
    reference = measure.crossings(time, waves["ref"], half, "rise")
    falls = measure.crossings(time, waves["ref"], half, "fall")
    feedback = measure.crossings(time, waves["fb"], half, "rise")
    if reference.size < 3 or feedback.size < 3:
        raise MeasureError("ref or fb does not toggle")
    return reference, falls, feedback


def falls_after(reference, falls):
    """The falling edge that follows each rising edge, where the logic samples early."""
    following = []
    for edge in reference:
        later = falls[falls > edge]
        if later.size == 0 or later[0] - edge > PERIOD:
            raise MeasureError(f"no falling ref edge after {edge:.4g} s")
        following.append(later[0])
    return np.array(following)


def logic_decisions(time, decision, reference, threshold):
    """Decision that the logic took at each ref edge from FIRST_DECISION on, read from its decision pin.

    The logic holds the decision of edge n from the falling edge after it to the next falling
    edge, so it is read a quarter period after edge n + 1. Returns one decision for every edge
    whose reading falls inside the run.
    """
    time = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if reference.size < FIRST_DECISION + 2:
        raise MeasureError("too few ref edges for the logic's decisions")
    moments = reference[FIRST_DECISION + 1:] + PERIOD / 4
    moments = moments[moments <= time[-1]]
    if moments.size == 0:
        raise MeasureError("the run ends before the logic's first decision can be read")
    values = np.interp(moments, time, decision)
    if np.any(np.abs(values - threshold) < threshold / 2):
        raise MeasureError("the logic's decision pin lies between its levels")
    return (values > threshold).astype(int)


def bank_codes(time, bank, reference, settle=3e-9):
    """Mean fine code on the DCO's pins in every reference cycle, over the window that tank_periods reads.

    The ck_sd stage dithers the banks between two codes, so the code is a time average.
    """
    time = np.asarray(time, dtype=float)
    bank = np.asarray(bank, dtype=float)
    means = []
    for start, stop in zip(reference[:-1], reference[1:]):
        inside = (time >= start + settle) & (time <= stop)
        if np.count_nonzero(inside) < 2 or time[inside][-1] - time[inside][0] < (stop - start - settle) / 2:
            raise MeasureError(f"no fine code recorded in the cycle at {start:.4g} s")
        means.append(np.trapezoid(bank[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(means)


def clock_offset(clock_rises, feedback_rises, period):
    """Delay from fb's rise to each of ck_sd's rises, modulo one ck_sd period, as a circular mean.

    A mean of angles stays right where the delay lies near 0 or a whole period, where the
    plain remainders would split between the two ends.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    feedback_rises = np.asarray(feedback_rises, dtype=float)
    if clock_rises.size < 2 or feedback_rises.size == 0 or not period > 0:
        raise MeasureError("too few ck_sd or fb edges for ck_sd's delay")
    angles = 2 * np.pi * np.subtract.outer(clock_rises, feedback_rises).ravel() / period
    mean = np.arctan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    if np.hypot(np.mean(np.sin(angles)), np.mean(np.cos(angles))) < 0.95:
        raise MeasureError("ck_sd's rises hold no steady delay after fb's")
    return float((mean / (2 * np.pi) % 1.0) * period)


class Report:
    """Figures on stdout for signoff, with the run that made each on stderr."""

    def __init__(self):
        self.rows = []

    def add(self, name, value, run, digits=3):
        self.rows.append((name, value, run, digits))

    def emit(self):
        for name, value, run, digits in self.rows:
            if value is None:
                print(f"loop bench: {name} not measured ({run})", file=sys.stderr)
                continue
            text = f"{value}" if isinstance(value, int) else f"{value:.{digits}f}"
            print(f"{name} = {text}")
            print(f"loop bench: {name} = {text} ({run})", file=sys.stderr)


def cpu_minutes():
    """CPU time of this bench and every simulation that it has run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def log(message):
    print(f"loop bench: {message}", file=sys.stderr)


def held_run(workdir, header, netlist, supply, band, level):
    """Code held at the preset's integer on the whole transistor deck, from the loop's own start."""
    preset_path = os.path.join(workdir, "held.hex")
    write_preset(preset_path, preset_words(band, int(level), 0, 0))
    stop = (HELD_CYCLES + 0.5) * PERIOD
    time, waves = simulate(workdir, "held", supply, lambda deck, data: write_loop_deck(
        deck, header, netlist, preset_path, supply, 0.0, stop, data), LOOP_WAVES)
    reference, _, feedback = edges(time, waves, supply)
    errors = pair_edges(reference, feedback, PERIOD)
    tank_rises = measure.crossings(time, waves["tank"], 0.0, "rise")
    late = feedback[feedback > reference[HELD_FIRST_FIT] - PERIOD / 2]
    fbb_falls = measure.crossings(time, waves["fbb"], supply / 2, "fall")
    skews = [fbb_falls[np.argmin(np.abs(fbb_falls - edge))] - edge for edge in late]
    true_falls = measure.crossings(time, waves["driver_true"], supply / 2, "fall")
    complement_rises = measure.crossings(time, waves["driver_complement"], supply / 2, "rise")
    after = reference[HELD_FIRST_FIT] - PERIOD / 2
    dco_period = np.median(np.diff(tank_rises[-64:]))
    clock_rises = measure.crossings(time, waves["ck_sd"], supply / 2, "rise")
    return dict(
        time=time, waves=waves, reference=reference, feedback=feedback, errors=errors,
        frequency=tank_frequency(tank_rises, reference[HELD_FIRST_FIT] - PERIOD / 2),
        divider_delay=wrapped_delay(late, tank_rises, dco_period),
        clock_offset=clock_offset(clock_rises[clock_rises > late[0]], late, CLOCK_CYCLES * dco_period),
        skew=float(np.median(skews)),
        true_delay=stage_delay(late, true_falls),
        complement_delay=stage_delay(fbb_falls[fbb_falls > late[0] - PERIOD / 2], complement_rises),
        true_fall=transition_time(time, waves["driver_true"], 0, supply, "fall", after),
        complement_rise=transition_time(time, waves["driver_complement"], 0, supply, "rise", after),
        ref_rise=transition_time(time, waves["ref"], 0, supply, "rise", after),
        fb_rise=transition_time(time, waves["fb"], 0, supply, "rise", after),
        fbb_fall=transition_time(time, waves["fbb"], 0, supply, "fall", after),
    )


def tank_frequency(rises, start):
    """Oscillator frequency from a line through the tank's rising zero crossings after start.

    The tank is read directly, because ref's own edges still drift with the bias at slow (1.4 ps
    a cycle in the held run), which put the frequency from fb - ref 0.8 LSB high.
    """
    rises = np.asarray(rises)
    rises = rises[rises > start]
    if rises.size < 16:
        raise MeasureError(f"only {rises.size} tank crossings for the held frequency")
    return 1 / np.polyfit(np.arange(rises.size), rises, 1)[0]


def stage_delay(outputs, inputs):
    """Median delay from each input edge to the output edge after it, within half a period."""
    outputs = np.asarray(outputs)
    inputs = np.asarray(inputs)
    delays = []
    for edge in outputs:
        before = inputs[inputs <= edge]
        if before.size and edge - before[-1] < PERIOD / 2:
            delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no input edge before an output edge")
    return float(np.median(delays))


def settling_oscillator(band, measured, level, fit, held):
    """The fitted oscillator's settings, before the calibration run trims its events."""
    true_ramp = held["true_fall"] / 0.8
    complement_ramp = held["complement_rise"] / 0.8
    # The tank-to-fb delay is known only modulo one DCO period, so whole periods are added where
    # the drivers' path is the longer.
    lead = COSIM_DELAY + true_ramp / 2 + held["true_delay"]
    complement_lead = COSIM_DELAY + complement_ramp / 2 + held["complement_delay"]
    divider_delay = held["divider_delay"] - lead
    divider_delay += DCO_PERIOD * np.ceil(max(0.0, -divider_delay) / DCO_PERIOD)
    plusargs = {
        "band": band, "center": int(measured), "f_hz": held["frequency"],
        "slope_hz": np.polyval(np.polyder(fit), int(measured)), "curve_hz": fit[0],
        "divider_delay_s": divider_delay, "skew_s": held["skew"] + lead - complement_lead,
        "clock_phase": clock_phase(divider_delay + lead, held["clock_offset"], held["frequency"]),
        "first_edge_s": held["reference"][FIRST_DECISION] + PHASE_ERROR - lead,
        "hold_s": SETUP_END, "start_code": int(level),
    }
    check_events(plusargs)
    return dict(plusargs=plusargs, true_ramp=true_ramp, complement_ramp=complement_ramp, lead=lead)


def clock_phase(feedback_delay, offset, frequency):
    """DCO cycles from the crossing that starts an fb rise to the one that starts a ck_sd rise, 0 to 8.

    feedback_delay runs from that crossing to fb's rise at the detector, and offset from there
    to ck_sd's rise.
    """
    if not frequency > 0 or not np.isfinite(feedback_delay + offset):
        raise MeasureError("no frequency or delay for ck_sd's phase")
    return float(((feedback_delay + offset) * frequency) % CLOCK_CYCLES)


def calibrate_oscillator(workdir, header, netlist, supply, band, level, oscillator, held):
    """Trims the oscillator's fb and fbb events on a short settling run.

    A bridge's linear ramp turns a driver on at another moment than the divider's own edge does,
    which put fbb 15 ps early against fb at slow. A run of CALIBRATION_CYCLES measures where the
    first fb rise and each fbb fall land, and the events are moved so that the first error is
    PHASE_ERROR on the run's own ref and the fbb skew is the held run's.
    """
    plusargs = oscillator["plusargs"]
    run = settling_run(workdir, header, netlist, supply, band, level, oscillator, CALIBRATION_CYCLES, "calibration")
    target = run["reference"][FIRST_DECISION] + PHASE_ERROR
    rise = run["feedback"][np.argmin(np.abs(run["feedback"] - target))]
    late = rise - target
    skew = edge_skew(run["feedback"], measure.crossings(run["time"], run["waves"]["fbb"], supply / 2, "fall"))
    oscillator["lead"] = rise - plusargs["first_edge_s"]
    plusargs["first_edge_s"] = target - oscillator["lead"]
    plusargs["skew_s"] += held["skew"] - skew
    plusargs["clock_phase"] = clock_phase(plusargs["divider_delay_s"] + oscillator["lead"], held["clock_offset"],
                                          held["frequency"])
    check_events(plusargs)
    oscillator["reference"] = run["reference"]
    return late, skew


def compile_program(workdir, name, top, sources):
    """An Icarus program compiled from source into the run folder."""
    output = os.path.join(workdir, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", output, "-s", top] + sources
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{name} did not build: {error}") from error
    if result.returncode != 0:
        raise MeasureError(f"{name} did not build: {result.stderr.strip()[:300]}")
    return output


def detector_search(workdir, header, netlist, supply, held, oscillator):
    """Decision point of the detector with fb and fbb through the divider's drivers, from a phase search.

    Each cycle places fb at the middle of the bracket that the decisions so far leave, and the
    point is the threshold that explains every placed cycle's error at the detector's pins and
    its decision at ref's falling edge. The same run gives the time from each bridge event to
    fb's rise at the detector and the fbb skew.
    """
    program = compile_program(workdir, "rioma_detector_search", "rioma_detector_search",
                              [os.path.join(ROOT, SEARCH_SOURCE)])
    # fb is placed on the calibration run's ref edges, whose front end this deck repeats.
    expected = expected_edges(oscillator["reference"][FIRST_DECISION:], SEARCH_CYCLES)
    search = {"cycles": SEARCH_CYCLES, **{f"ref_{index + 1}_s": edge for index, edge in enumerate(expected)},
              "period_s": PERIOD, "lead_s": oscillator["lead"], "skew_s": oscillator["plusargs"]["skew_s"],
              "low_s": SEARCH_LOW, "high_s": SEARCH_HIGH}
    stop = held["reference"][0] + (SEARCH_CYCLES + 0.6) * PERIOD
    deck_path = os.path.join(workdir, "search.sp")
    data_path = os.path.join(workdir, "search.txt")
    if os.path.exists(data_path):
        os.remove(data_path)
    write_search_deck(deck_path, header, netlist, program, supply, stop, data_path, oscillator, search)
    spice.run_ngspice(deck_path, os.path.join(workdir, "search.log"), check=check_settling_log)
    time, waves = measure.read_wrdata(data_path, SEARCH_WAVES)
    reference, falls, feedback = edges(time, waves, supply)
    placed = reference[1:SEARCH_CYCLES + 1]
    if placed.size != SEARCH_CYCLES:
        raise MeasureError(f"the search has {placed.size} placed ref edges, not {SEARCH_CYCLES}")
    errors = pair_edges(placed, feedback, PERIOD)
    early = decisions(time, waves["early"], falls_after(placed, falls), supply / 2)
    point, aperture = decision_point(errors, early)
    skew = edge_skew(feedback, measure.crossings(time, waves["fbb"], supply / 2, "fall"))
    return dict(point=point, aperture=aperture, errors=errors, early=early, reference=reference,
                targets=search_targets(early), skew=skew)


def expected_edges(edges, count, period=PERIOD):
    """ref's rises on the settling deck's front end, the measured ones and then extended to count.

    The receiver's delay settles from power-up, so each later period's excess over period
    shrinks by the ratio of the last two measured ones, taken at most 0.9.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("three ref edges are needed to extend them")
    excess = np.diff(edges) - period
    ratio = float(np.clip(excess[-1] / excess[-2], 0.0, 0.9)) if excess[-2] != 0 else 0.0
    extended, step = list(edges[:count]), excess[-1]
    while len(extended) < count:
        step *= ratio
        extended.append(extended[-1] + period + step)
    return np.array(extended)


def search_targets(early, low=SEARCH_LOW, high=SEARCH_HIGH):
    """fb - ref that the search aimed at in each cycle, replayed from the decisions."""
    targets = []
    for decision in early:
        targets.append((low + high) / 2)
        if decision:
            low = targets[-1]
        else:
            high = targets[-1]
    return np.array(targets)


def check_events(plusargs):
    if plusargs["divider_delay_s"] + plusargs["skew_s"] <= 0:
        raise MeasureError("the fbb driver's path is longer than the divider delay")
    if plusargs["first_edge_s"] <= SETUP_END:
        raise MeasureError("the first fb edge of the settling run falls in the logic's setup")


def edge_skew(rises, falls):
    """Median time from each rise to the nearest fall."""
    rises = np.asarray(rises)
    falls = np.asarray(falls)
    if rises.size == 0 or falls.size == 0:
        raise MeasureError("no edges for a skew")
    return float(np.median([falls[np.argmin(np.abs(falls - edge))] - edge for edge in rises]))


def settling_run(workdir, header, netlist, supply, band, level, oscillator, cycles, name="settling"):
    """The settling run: transistor front end, the logic, and the oscillator fitted at this corner."""
    preset_path = os.path.join(workdir, f"{name}.hex")
    write_preset(preset_path, preset_words(band, level, BETA_LSB, ALPHA_LSB))
    stop = (FIRST_DECISION + cycles + 0.7) * PERIOD
    time, waves = simulate(workdir, name, supply, lambda deck, data: write_settling_deck(
        deck, header, netlist, preset_path, supply, stop, data, oscillator), SETTLING_WAVES, check_settling_log)
    if np.min(waves["fitted"][time > SETUP_END]) < supply / 2:
        raise MeasureError(f"the {name} run left the fitted band")
    reference, falls, feedback = edges(time, waves, supply)
    errors = pair_edges(reference, feedback, PERIOD)
    samples = decisions(time, waves["early"], falls_after(reference[:-1], falls), supply / 2)
    # Near the decision point early can still be moving at ref's falling edge, where the logic
    # samples it, so from FIRST_DECISION on the decisions are read back from the logic itself.
    taken = logic_decisions(time, waves["decision"], reference, supply / 2)
    count = min(taken.size, samples.size - FIRST_DECISION)
    moved = int(np.sum(samples[FIRST_DECISION:FIRST_DECISION + count] != taken[:count]))
    samples = np.concatenate([samples[:FIRST_DECISION], taken[:count]])
    return dict(time=time, waves=waves, reference=reference, feedback=feedback, errors=errors,
                samples=samples, moved=moved)


def transistor_run(workdir, header, netlist, supply, name, band, level, delay, stop, step_time):
    preset_path = os.path.join(workdir, f"{name}.hex")
    write_preset(preset_path, preset_words(band, level, BETA_LSB, ALPHA_LSB))
    time, waves = simulate(workdir, name, supply, lambda deck, data: write_loop_deck(
        deck, header, netlist, preset_path, supply, delay, stop, data, PHASE_STEP, step_time), LOOP_WAVES)
    reference, falls, feedback = edges(time, waves, supply)
    return dict(time=time, waves=waves, reference=reference, falls=falls, feedback=feedback)


def start_delay(held, level_from, level_to, slope, wanted):
    """Board delay that puts fb - ref at the first decision at wanted, with the code held at level_to.

    The held run's fb edges are scaled to the other held code. The delay is kept between one
    and two periods so that the tank loads have settled by the first decision.
    """
    ratio = held["frequency"] / (held["frequency"] + slope * (int(level_to) - int(level_from)))
    feedback = np.asarray(held["feedback"]) * ratio
    delays = feedback - held["reference"][FIRST_DECISION] - wanted
    chosen = delays[(delays >= PERIOD) & (delays < 2 * PERIOD)]
    if chosen.size != 1:
        raise MeasureError("the held run has no fb edge for a start delay of one to two periods")
    return float(chosen[0])


def band_table(band, codes, values, scan):
    """Rows of the model's table: the preset band's curve, and one mid-code row in every other band.

    The other bands take the scan's measured points, or between them its 1/f^2 line, which
    the model only needs to place them; a step run stays in the preset band.
    """
    bands = sorted(scan)
    slope, offset = np.polyfit(bands, [scan[other] ** -2 for other in bands], 1)
    rows = [(band, int(code), float(value)) for code, value in zip(codes, values)]
    for other in range(16):
        if other != band:
            rows.append((other, 128, scan.get(other, (offset + slope * other) ** -0.5)))
    return sorted(rows)


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# written by benches/loop.py from its short DCO runs and held run\n")
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "f_hz"])
        for band, code, value in rows:
            writer.writerow([band, code, f"{value:.1f}"])


def main():
    try:
        header, netlist, workdir, supply = measure.signoff_environment()
    except MeasureError as error:
        log(str(error))
        return 1
    for path in (COSIM, SETTLING):
        if not os.path.exists(os.path.join(ROOT, path)):
            log(f"{path} is not built (make build)")
            return 1
    full = os.environ.get("RIOMA_LOOP_RUN", "split")
    if full not in ("split", "full"):
        log(f"unknown RIOMA_LOOP_RUN {full}")
        return 1

    began = clock.time()
    report = Report()
    try:
        return full_loop(workdir, header, netlist, supply, began, report) if full == "full" \
            else split_loop(workdir, header, netlist, supply, began, report)
    except MeasureError as error:
        log(str(error))
        return 1


def write_trace(path, columns):
    names = list(columns)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*[columns[name] for name in names]):
            writer.writerow([f"{value:.6e}" if isinstance(value, float) else value for value in row])


def preset_and_held(workdir, header, netlist, supply, report):
    """Step 1: band and tuning fit from short DCO runs, then the held run on the loop's own deck.

    The level is recentred on the held run, because the short DCO runs step at exactly the
    maximum step while the loop deck takes shorter steps, and the trapezoidal rule's lag of
    the tank follows the step (0.46 MHz at fast between 6.25 and 5.9 ps).
    """
    target = DIVIDE * F_REF
    (band, level, step, fit), scan = preset_search(workdir, header, netlist, target)
    lsb_time = step / target * PERIOD
    log(f"preset band {band} level {level:.3f}, {step / 1e6:.4f} MHz a LSB (short DCO runs)")
    held = held_run(workdir, header, netlist, supply, band, level)
    offset = (np.polyval(fit, int(level)) - held["frequency"]) / step
    preset = recentred_level(fit, int(level), held["frequency"], target)
    log(f"held run: {held['frequency'] / 1e9:.6f} GHz at code {int(level)}, {offset:.3f} LSB from the short "
        f"DCO runs, preset recentred to {preset:.3f}; divider delay {held['divider_delay'] * 1e12:.1f} ps modulo "
        f"one DCO period, fbb skew {held['skew'] * 1e12:.2f} ps, 10-90 % ref {held['ref_rise'] * 1e12:.1f} ps, "
        f"fb {held['fb_rise'] * 1e12:.1f} ps, fbb {held['fbb_fall'] * 1e12:.1f} ps, driver inputs "
        f"{held['true_fall'] * 1e12:.1f} and {held['complement_rise'] * 1e12:.1f} ps; driver delays "
        f"{held['true_delay'] * 1e12:.1f} and {held['complement_delay'] * 1e12:.1f} ps (transistor held run)")
    report.add("dco_deck_offset_lsb", offset, "short DCO runs against the transistor held run")
    report.add("lsb_time_ps", lsb_time * 1e12, "short DCO runs")
    report.add("divider_delay_ps", held["divider_delay"] * 1e12, "transistor held run, modulo one DCO period", 1)
    report.add("ref_rise_ps", held["ref_rise"] * 1e12, "transistor held run, 10 to 90 %", 1)
    return band, level, preset, fit, lsb_time, held, scan


def split_loop(workdir, header, netlist, supply, began, report):
    band, measured, level, fit, lsb_time, held, scan = preset_and_held(workdir, header, netlist, supply, report)
    slope = np.polyval(np.polyder(fit), int(measured))
    band_width = lock_band(BETA_LSB, lsb_time)

    # MODEL'S PLANT
    # The model runs on the short DCO runs' own curve. Its start level is the settling run's
    # moved by the DCO deck's offset from the held run, so that it starts at the transistors'
    # frequency as it starts at their phase; the offset sets no gain.
    table_path = os.path.join(workdir, "loop_table.csv")
    write_table(table_path, band_table(band, np.arange(256), dco_curve(fit), scan))
    deck_offset = (np.polyval(fit, int(measured)) - held["frequency"]) / -slope
    plant_divider, plant_clock = plant_delays(held["divider_delay"], held["clock_offset"], 1 / held["frequency"])

    # DETECTOR SEARCH
    # The search places fb through the settling deck's bridges and drivers, so it follows the
    # calibration run, which trims their lead and the fbb skew.
    oscillator = settling_oscillator(band, measured, level, fit, held)
    late, skew = calibrate_oscillator(workdir, header, netlist, supply, band, level, oscillator, held)
    log(f"calibration run: first fb rise {late * 1e12:.2f} ps late, fbb skew {skew * 1e12:.2f} ps against "
        f"{held['skew'] * 1e12:.2f} ps in the held run, both trimmed (settling deck)")
    search = detector_search(workdir, header, netlist, supply, held, oscillator)
    log(f"detector search: decision point {search['point'] * 1e12:.2f} ps, aperture {search['aperture'] * 1e12:.2f} "
        f"ps from fb - ref of {' '.join(f'{value * 1e12:.2f}' for value in search['errors'])} ps with early "
        f"{''.join(str(value) for value in search['early'])}, placed "
        f"{' '.join(f'{value * 1e12:.2f}' for value in search['errors'] - search['targets'])} ps from their aims; "
        f"fbb skew {search['skew'] * 1e12:.2f} ps against {held['skew'] * 1e12:.2f} ps in the held run (search deck)")
    log(f"ck_sd rises {held['clock_offset'] * 1e12:.1f} ps after fb, modulo a ck_sd period (transistor held run); "
        f"settling oscillator's ck_sd phase {oscillator['plusargs']['clock_phase']:.3f} DCO cycles, model's ck_sd "
        f"delay {plant_clock * 1e12:.1f} ps and divider delay {plant_divider * 1e12:.1f} ps")

    # SETTLING RUN
    for cycles in (FIRST_SETTLING_CYCLES, SETTLING_CYCLES):
        settling = settling_run(workdir, header, netlist, supply, band, level, oscillator, cycles)
        errors = settling["errors"]
        samples = settling["samples"]
        closed = slice(FIRST_DECISION, samples.size)
        point, aperture = decision_point(errors[closed], samples[closed])
        start = lock_cycle(errors[closed], point, band_width)
        if start is not None:
            break
    settled = start is not None
    if settled:
        # The ten cycles start from the first edge after the lock rule whose decision is early
        # and clear of the aperture, so that transistors and model take the same first decision.
        last = FIRST_DECISION + start + HOLD_CYCLES
        clear = [index for index in range(last, samples.size)
                 if samples[index] == 1 and errors[index] < point - max(aperture, START_MARGIN)]
        last = clear[0] if clear else last
        window = slice(FIRST_DECISION + start, FIRST_DECISION + start + HOLD_CYCLES)
        settling_locked = int(samples[window].min() == 0 and samples[window].max() == 1)
    else:
        last = samples.size - 1
        window = slice(last - HOLD_CYCLES, last)
        settling_locked = 0
    # The start of the transistor cycles takes every decision up to the last edge, the one still
    # waiting in the logic's decision register included.
    level_final = integrator_after(level, ALPHA_LSB, samples[FIRST_INTEGRATED:last])
    level_shown = integrator_after(level, ALPHA_LSB, samples[FIRST_INTEGRATED:last - 1])
    pins = np.interp(settling["reference"][last] + PERIOD / 4, settling["time"], settling["waves"]["integral"])
    if int(round(pins)) != int(level_shown):
        raise MeasureError(f"integrator rebuilt as {level_shown:.4f} but the logic shows {pins:.0f}")
    settled_error = errors[last]
    limit_cycle = float(np.ptp(errors[window]))
    log(f"settling run: ten transistor cycles start from edge {last}; first error "
        f"{errors[FIRST_DECISION] * 1e12:.2f} ps against {PHASE_ERROR * 1e12:.0f} ps set")
    log(f"settling run: decision point {point * 1e12:.2f} ps, aperture {aperture * 1e12:.2f} ps, lock band "
        f"+-{band_width * 1e12:.2f} ps, lock rule met at cycle {start}, ends at {settled_error * 1e12:.2f} ps "
        f"with level {level_final:.4f}; early read at ref's falling edge misses {settling['moved']} of the "
        "logic's decisions (settling run)")
    write_trace(os.path.join(workdir, "settling_trace.csv"),
                {"ref_edge_s": list(settling["reference"][:samples.size]), "phase_error_s": list(errors[:samples.size]),
                 "early": [int(value) for value in samples]})

    # LENGTH OF THE TRANSISTOR RUN
    # At slow the loop slews only about 3.3 ps a cycle, so the recovery from the step can take
    # nine of the ten cycles. The model's prediction from the planned start sets the length.
    program = build_model(workdir)
    model_level = level_final + deck_offset
    predicted, _ = run_model(program, table_path, band, model_level, BETA_LSB, ALPHA_LSB, settled_error,
                             PHASE_STEP, PREDICTED_CYCLES, search["point"], plant_divider, plant_clock)
    try:
        cycles = judged_cycles(step_figures(np.arange(PREDICTED_CYCLES) * PERIOD, predicted, -PHASE_STEP)[0])
    except MeasureError as error:
        log(f"the model from the planned start gives no settling time ({error}), so the run is the longest")
        cycles = MOST_CYCLES
    log(f"model from the planned start: {cycles} transistor cycles (model, step mode)")

    # TEN TRANSISTOR CYCLES
    delay = start_delay(held, measured, level_final, slope, settled_error)
    step_time = delay + (FIRST_DECISION + 1) * PERIOD
    stop = held["reference"][FIRST_DECISION] + delay + (cycles - 1 + 0.6) * PERIOD
    run = transistor_run(workdir, header, netlist, supply, "cycles", band, level_final, delay, stop, step_time)
    judged = slice(FIRST_DECISION, FIRST_DECISION + cycles)
    reference = run["reference"][judged]
    if reference.size != cycles:
        raise MeasureError(f"the transistor run has {reference.size} judged ref edges, not {cycles}")
    cycle_errors = pair_edges(reference, run["feedback"], PERIOD)
    early = decisions(run["time"], run["waves"]["early"], falls_after(reference, run["falls"]), supply / 2)
    feedback = np.array([run["feedback"][np.argmin(np.abs(run["feedback"] - edge))] for edge in reference])
    oscillator = measure.crossings(run["time"], run["waves"]["tank"], 0.0, "rise")
    count_total, counts = count_errors(feedback, oscillator)
    cycle_codes = bank_codes(run["time"], run["waves"]["bank"], reference)
    periods = tank_periods(run["time"], run["waves"]["tank"], reference)
    first_period = periods[0]
    preset_error = level_error(first_period, int(level_final), level, lsb_time)
    log(f"ten transistor cycles: the DCO runs {preset_error:.2f} LSB from the held run's curve at code "
        f"{int(level_final)} in the first judged cycle, against {int(measured)} in the held run (transistor run)")
    checks, ratios = judge_cycles(cycle_errors, early, cycle_codes, feedback, counts, settled_error, limit_cycle,
                                  point, aperture, band_width, lsb_time, periods)
    cycles_point, _ = transistor_point(cycle_errors, early, point, band_width, aperture)
    log(f"ten transistor cycles: decision point {cycles_point * 1e12:.2f} ps against {point * 1e12:.2f} ps "
        f"in the settling run (transistor run)")
    power = mean_power(run["time"], run["waves"]["supply"], supply, reference[0], reference[-1])

    # The step response is fb against the board's phase. The receiver's delay still grows by up
    # to 9 ps over the judged cycles at slow as its bias settles from power-up, which would add
    # a slow ramp of ref to the step, so that change is taken back out of the judged errors.
    delays = receiver_delays(reference, delay, PHASE_STEP, step_time)
    board_errors = cycle_errors + delays - delays[0]
    log(f"receiver delay {delays[0] * 1e12:.2f} ps at the first judged edge, {delays[-1] * 1e12:.2f} ps at the "
        "last (transistor run)")
    transistor_settle = transistor_rise = None
    try:
        transistor_settle, transistor_rise = step_figures(reference, board_errors, -PHASE_STEP)
    except MeasureError as error:
        log(f"no step figures from the ten transistor cycles: {error}")
    log("ten transistor cycles: " + ", ".join(f"{name} {'pass' if value else 'FAIL'}" for name, value in checks.items())
        + f"; correction slopes {' '.join(f'{ratio:.3f}' for ratio in ratios)} of the local fine gain"
        + f"; start delay {delay * 1e9:.4f} ns (transistor run)")
    settled_level_error = level_error(first_period, int(level_final), level_final, lsb_time)
    locked = int(settling_locked and all(checks.values()) and abs(preset_error) <= 1)

    # MODEL
    model_errors = None
    settle_error = bandwidth_error = model_settle = model_rise = difference = None
    try:
        model_errors, _ = run_model(program, table_path, band, model_level, BETA_LSB, ALPHA_LSB,
                                    cycle_errors[0], PHASE_STEP, cycles, search["point"], plant_divider, plant_clock)
        difference = float(np.max(np.abs(model_errors - board_errors)))
        unmoved, _ = run_model(program, table_path, band, level_final, BETA_LSB, ALPHA_LSB, cycle_errors[0],
                               PHASE_STEP, cycles, search["point"], plant_divider, plant_clock)
        log(f"model without the DCO deck's offset ({deck_offset:.3f} LSB): largest difference "
            f"{np.max(np.abs(unmoved - board_errors)) * 1e12:.2f} ps against {difference * 1e12:.2f} ps (model)")
        model_settle, model_rise = step_figures(reference, model_errors, -PHASE_STEP)
        if transistor_rise is None:
            raise MeasureError("the transistors give no step figures to compare with")
        settle_error = agreement(model_settle, transistor_settle)
        bandwidth_error = agreement(0.35 / model_rise, 0.35 / transistor_rise)
    except MeasureError as error:
        log(f"model comparison not made: {error}")
    write_trace(os.path.join(workdir, "cycles_trace.csv"),
                {"ref_edge_s": list(reference), "transistor_error_s": list(cycle_errors),
                 "board_error_s": list(board_errors), "early": list(early),
                 "model_error_s": list(model_errors) if model_errors is not None else [np.nan] * reference.size})

    report.add("locked", locked, "settling run and ten transistor cycles")
    report.add("count_errors", count_total, "ten transistor cycles")
    report.add("judged_cycles", cycles, "transistor cycles run, from the model's prediction")
    report.add("power_mw", power * 1e3, "ten transistor cycles, every analog block")
    report.add("settle_error_pct", settle_error, "model against the ten transistor cycles", 1)
    report.add("bw_error_pct", bandwidth_error, "model against the ten transistor cycles", 1)
    report.add("model_cycle_difference_ps", None if difference is None else difference * 1e12,
               "largest model less transistor error against the board, cycle by cycle", 2)
    report.add("transistor_settle_ns", None if transistor_settle is None else transistor_settle * 1e9,
               "ten transistor cycles")
    report.add("transistor_bw_mhz", None if transistor_rise is None else 0.35 / transistor_rise / 1e6,
               "ten transistor cycles", 2)
    report.add("receiver_drift_ps", (delays[-1] - delays[0]) * 1e12, "receiver delay over the transistor cycles", 2)
    report.add("model_settle_ns", None if model_settle is None else model_settle * 1e9, "model, step mode")
    report.add("model_bw_mhz", None if model_rise is None else 0.35 / model_rise / 1e6, "model, step mode", 2)
    report.add("preset_error_lsb", preset_error, "preset against the lock level of the ten transistor cycles")
    report.add("settled_level_error_lsb", settled_level_error,
               "settled integrator against the lock level of the ten transistor cycles")
    report.add("settling_locked", settling_locked, "settling run")
    report.add("settling_cycles", -1 if start is None else int(start), "settling run, cycles before the lock window")
    report.add("detector_point_ps", point * 1e12, "settling run", 2)
    report.add("detector_aperture_ps", aperture * 1e12, "settling run", 2)
    report.add("search_point_ps", search["point"] * 1e12, "detector search, the model's decision point", 2)
    report.add("search_aperture_ps", search["aperture"] * 1e12, "detector search", 2)
    report.add("ck_sd_offset_ps", held["clock_offset"] * 1e12, "transistor held run, modulo a ck_sd period", 1)
    report.add("first_error_ps", cycle_errors[0] * 1e12, "ten transistor cycles", 2)
    report.add("settled_error_ps", settled_error * 1e12, "settling run", 2)
    report.add("run_minutes", (clock.time() - began) / 60, "whole bench, wall time", 1)
    report.add("cpu_minutes", cpu_minutes(), "whole bench with its simulations", 1)
    report.emit()
    return 0


def full_loop(workdir, header, netlist, supply, began, report):
    """The whole transistor loop from the settling run's start, through the lock rule and the step."""
    band, measured, level, fit, lsb_time, held, _ = preset_and_held(workdir, header, netlist, supply, report)
    slope = np.polyval(np.polyder(fit), int(measured))
    delay = start_delay(held, measured, level, slope, PHASE_ERROR)
    step_edge = FIRST_DECISION + FULL_LOCK_CYCLES
    step_time = delay + (step_edge + 1) * PERIOD
    last_edge = step_edge + FULL_STEP_CYCLES
    stop = held["reference"][FIRST_DECISION] + delay + (last_edge - FIRST_DECISION + 0.6) * PERIOD
    run = transistor_run(workdir, header, netlist, supply, "full", band, level, delay, stop, step_time)
    reference = run["reference"][:last_edge + 1]
    if reference.size != last_edge + 1:
        raise MeasureError(f"the whole loop has {reference.size} ref edges, not {last_edge + 1}")
    errors = pair_edges(reference, run["feedback"], PERIOD)
    samples = decisions(run["time"], run["waves"]["early"], falls_after(reference, run["falls"]), supply / 2)
    band_width = lock_band(BETA_LSB, lsb_time)
    closed = slice(FIRST_DECISION, step_edge + 1)
    point, aperture = decision_point(errors[closed], samples[closed])
    start = lock_cycle(errors[closed], point, band_width)
    feedback = np.array([run["feedback"][np.argmin(np.abs(run["feedback"] - edge))] for edge in reference[1:]])
    oscillator = measure.crossings(run["time"], run["waves"]["tank"], 0.0, "rise")
    count_total, counts = count_errors(feedback, oscillator)
    power = mean_power(run["time"], run["waves"]["supply"], supply, reference[FIRST_DECISION], reference[-1])
    after = slice(step_edge, step_edge + JUDGED_CYCLES)
    after_feedback = feedback[step_edge - 1:step_edge - 1 + JUDGED_CYCLES]
    checks, ratios = judge_cycles(errors[after], samples[after],
                                  bank_codes(run["time"], run["waves"]["bank"], reference[after]),
                                  after_feedback, counts[step_edge - 1:step_edge + JUDGED_CYCLES - 2],
                                  errors[step_edge], 0.0, point, aperture, band_width, lsb_time,
                                  tank_periods(run["time"], run["waves"]["tank"], reference[after]))
    settle = rise = None
    try:
        settle, rise = step_figures(reference[step_edge:], errors[step_edge:], -PHASE_STEP)
    except MeasureError as error:
        log(f"no step figures from the whole loop: {error}")
    held_lock = start is not None and start + HOLD_CYCLES <= step_edge - FIRST_DECISION + 1
    if held_lock:
        window = slice(FIRST_DECISION + start, FIRST_DECISION + start + HOLD_CYCLES)
        held_lock = samples[window].min() == 0 and samples[window].max() == 1
    first_period = tank_periods(run["time"], run["waves"]["tank"], reference[FIRST_DECISION:FIRST_DECISION + 2])[0]
    preset_error = level_error(first_period, int(level), level, lsb_time)
    locked = int(held_lock and count_total == 0 and all(checks.values()) and abs(preset_error) <= 1)
    log(f"whole loop: decision point {point * 1e12:.2f} ps, aperture {aperture * 1e12:.2f} ps, lock rule met at "
        f"cycle {start}; after the step " + ", ".join(f"{name} {'pass' if value else 'FAIL'}"
                                                       for name, value in checks.items())
        + f"; correction slopes {' '.join(f'{ratio:.3f}' for ratio in ratios)} (whole transistor loop)")
    write_trace(os.path.join(workdir, "full_trace.csv"),
                {"ref_edge_s": list(reference), "phase_error_s": list(errors), "early": list(samples)})
    report.add("full_preset_error_lsb", preset_error, "preset against the whole loop's first held cycle")
    report.add("full_locked", locked, "whole transistor loop")
    report.add("full_lock_cycle", -1 if start is None else int(start), "whole transistor loop")
    report.add("full_count_errors", count_total, "whole transistor loop")
    report.add("full_power_mw", power * 1e3, "whole transistor loop, every analog block")
    report.add("full_settle_ns", None if settle is None else settle * 1e9, "whole transistor loop, after the step")
    report.add("full_bw_mhz", None if rise is None else 0.35 / rise / 1e6, "whole transistor loop, after the step", 2)
    report.add("full_detector_point_ps", point * 1e12, "whole transistor loop", 2)
    report.add("full_first_error_ps", errors[FIRST_DECISION] * 1e12, "whole transistor loop", 2)
    report.add("run_minutes", (clock.time() - began) / 60, "whole bench, wall time", 1)
    report.add("cpu_minutes", cpu_minutes(), "whole bench with its simulations", 1)
    report.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main())
