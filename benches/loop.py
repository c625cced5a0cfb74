"""Closed Rioma loop on transistors with the logic in d_cosim, one corner a run."""

import os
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
DIVIDE = 32
BETA_LSB = 4
ALPHA_LSB = BETA_LSB / 64
PHASE_ERROR = 60e-12      # fb late at the first decision
HELD_CYCLES = 3
LOOP_CYCLES = 40
JUDGED_CYCLES = 16
FRACTION_BITS = 18
COSIM = "build/rtl/rioma_cosim.vvp"
STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SETUP_END = 1e-9          # the shell writes its registers in the first 40 ps
BOARD_AMPLITUDE = 0.4     # 800 mVpp differential at the pins behind 50 ohm a side and 100 ohm on chip
# The board sine rests at its negative peak until the delay, so ref starts with a clean edge.
FIRST_DECISION = 2        # ref edge at which the logic makes its first decision
SCAN_BANDS = (0, 5, 10, 15)
SCAN_SETTLE = 2e-9
SCAN_WINDOW = 3e-9
PRESET_CODES = (64, 128, 192)
BOARD_OFFSET = 0.9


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


# LOOP FIGURES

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


def lock_band(beta_lsb, lsb_time):
    """Allowed phase error when locked: 4 beta LSB times plus 10 ps."""
    return 4 * beta_lsb * lsb_time + 10e-12


def is_locked(errors, early_samples, band, count_error_total):
    """Both signs of early, every phase error inside the band, and no count error."""
    errors = np.asarray(errors)
    early_samples = np.asarray(early_samples)
    if errors.size == 0 or early_samples.size == 0:
        raise MeasureError("nothing to judge lock on")
    both_signs = early_samples.min() == 0 and early_samples.max() == 1
    inside = bool(np.all(np.abs(errors) <= band)) and not np.any(np.isnan(errors))
    return int(both_signs and inside and count_error_total == 0)


def settling_time(edge_times, errors, band):
    """Time of the first reference edge after which the phase error stays inside the band."""
    errors = np.asarray(errors)
    outside = np.nonzero(~(np.abs(errors) <= band))[0]
    if outside.size == 0:
        return edge_times[0]
    if outside[-1] == errors.size - 1:
        raise MeasureError("the phase error ends outside the band")
    return edge_times[outside[-1] + 1]


def drift_per_cycle(errors):
    """Least-squares slope of the phase error in seconds a reference cycle."""
    errors = np.asarray(errors)
    if errors.size < 3 or np.any(np.isnan(errors)):
        raise MeasureError("the held run needs three paired cycles or more")
    cycles = np.arange(errors.size)
    return np.polyfit(cycles, errors, 1)[0]


def mean_power(time, supply_current, supply, start, stop):
    """Mean power drawn from a supply source, whose current ngspice gives as negative."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the power window")
    return -supply * np.trapezoid(supply_current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


# DECK

def logic_outputs():
    return ([f"band{bit}" for bit in (3, 2, 1, 0)] + [f"fine_t{unit}" for unit in range(dco.FINE_UNITS - 1, -1, -1)]
            + [f"fine_b{bit}" for bit in range(dco.FINE_BITS - 1, -1, -1)] + [f"code{bit}" for bit in range(7, -1, -1)]
            + [f"integral{bit}" for bit in range(7, -1, -1)] + ["preset_loaded"])


def continued(opening, names, closing, width=8):
    """A long pin list on continuation lines."""
    rows = [" ".join(names[index:index + width]) for index in range(0, len(names), width)]
    return [f"{opening} {rows[0]}"] + [f"+ {row}" for row in rows[1:]] + [f"+ {closing}"]


def write_deck(path, header, netlist, preset_path, supply, reference_delay, stop, data_path):
    """The whole transistor loop: board source, rioma_top, serializer clock entry and the logic."""
    outputs = logic_outputs()
    half = supply / 2
    lines = [
        "rioma transistor loop",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'circuits', 'frontend.spice')}",
        f".include {os.path.join(ROOT, 'circuits', 'rioma_top.spice')}",
        f".include {STANDARD_CELLS}",
        "",
        "* SUPPLIES",
        "vsupply vdd 0 {vdd}",
        "vserializer vdd_serializer 0 {vdd}",
        "ven en 0 {vdd}",
        "",
        "* BOARD REFERENCE",
        f"vboard_p board_p 0 sin({BOARD_OFFSET} {BOARD_AMPLITUDE} {F_REF:g} {reference_delay:.6g} 0 -90)",
        f"vboard_n board_n 0 sin({BOARD_OFFSET} {-BOARD_AMPLITUDE} {F_REF:g} {reference_delay:.6g} 0 -90)",
        "rboard_p board_p refp 50",
        "rboard_n board_n refn 50",
        "",
        "* RIOMA",
        "xtop refp refn ser_clk early ref fb " + " ".join(dco.CODE_PINS) + " en vdd 0 rioma_top",
        "",
        "* SERIALIZER CLOCK ENTRY",
        "cwire_ser ser_clk 0 20f",
        "xentry ser_clk 0 0 vdd_serializer vdd_serializer entry_out sky130_fd_sc_hd__clkinv_16",
        "cload entry_out 0 60f",
        "",
        "* LOGIC",
        "ainputs [ref fb early en] [d_ref d_fb d_early d_en] input_bridge",
        f".model input_bridge adc_bridge in_low={half:g} in_high={half:g} rise_delay=1e-12 fall_delay=1e-12",
    ]
    lines += continued("alogic [d_ref d_fb d_early d_en] [", [f"d_{name}" for name in outputs], "] logic")
    lines.append(f'.model logic d_cosim simulation="ivlng" '
                 f'sim_args=["{os.path.join(ROOT, COSIM)}" "+preset:{preset_path}"] delay=1e-12')
    lines += continued("aoutputs [", [f"d_{name}" for name in outputs], "]")
    lines += continued("+ [", outputs, "] output_bridge")
    lines += [
        f".model output_bridge dac_bridge out_low=0 out_high={supply:g} out_undef={half:g} t_rise=50p t_fall=50p",
        "",
        dco.TRAN_OPTIONS,
        ".ic v(xtop.outp)=1.0 v(xtop.outn)=0.6",
        f".tran {dco.MAX_STEP:g} {stop:.6g} 0 {dco.MAX_STEP:g}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "let tank = v(xtop.outp) - v(xtop.outn)",
        "let supply = i(vsupply)",
        "let code = " + " + ".join(f"{2 ** bit}*(v(code{bit}) gt {half:g})" for bit in range(8)),
        f"wrdata {data_path} v(ref) v(fb) v(early) tank supply v(preset_loaded) code",
        ".endc",
        ".end",
    ]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


WAVES = ["ref", "fb", "early", "tank", "supply", "loaded", "code"]


# RUNS

def preset_search(workdir, header, netlist, target):
    """Short DCO runs: the band from mid-code points across the bank, then three fine codes in it."""
    rows = dco.sweep([(band, 128) for band in SCAN_BANDS], os.path.join(workdir, "preset_scan"),
                     header, netlist, settle=SCAN_SETTLE, window=SCAN_WINDOW)
    band = nearest_band({band: frequency for band, _, frequency in rows}, target)
    rows = dco.sweep([(band, fine) for fine in PRESET_CODES], os.path.join(workdir, "preset_fine"),
                     header, netlist)
    return choose_preset({(band, fine): frequency for band, fine, frequency in rows}, target, extend=True)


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

    Returns band, level, the fine step in Hz a LSB at that level, and the distance of the
    level from mid-scale; the band with the level nearest mid-scale wins. With extend, the
    fit may reach from the measured codes out to the ends of the fine range.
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
        fit = np.polyfit(codes, values - target, 2)
        low, high = (0, 255) if extend else (codes[0], codes[-1])
        roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9 and low <= root.real <= high]
        if not roots:
            continue
        if len(roots) != 1:
            raise MeasureError(f"no single fine code reaches the target in band {band}")
        level = roots[0]
        step = -np.polyval(np.polyder(fit), level)
        distance = abs(level - 127.5)
        if best is None or distance < best[3]:
            best = (band, level, step, distance)
    if best is None:
        raise MeasureError(f"no band among {bands} reaches {target / 1e9:.4f} GHz")
    return best


def check_log(text, setup_end=SETUP_END):
    spice.check_cosim(text, setup_end)


def simulate(workdir, name, header, netlist, words, supply, delay, stop):
    preset_path = os.path.join(workdir, f"{name}.hex")
    with open(preset_path, "w") as handle:
        handle.write("\n".join(f"{word:04x}" for word in words) + "\n")
    deck_path = os.path.join(workdir, f"{name}.sp")
    data_path = os.path.join(workdir, f"{name}.txt")
    if os.path.exists(data_path):
        os.remove(data_path)
    write_deck(deck_path, header, netlist, preset_path, supply, delay, stop, data_path)
    spice.run_ngspice(deck_path, os.path.join(workdir, f"{name}.log"), check=check_log)
    time, waves = measure.read_wrdata(data_path, WAVES)
    if np.max(waves["loaded"]) < supply / 2:
        raise MeasureError(f"{name}: the logic did not load its preset")
    return time, waves


def edges(time, waves, supply):
    half = supply / 2
    reference = measure.crossings(time, waves["ref"], half, "rise")
    falls = measure.crossings(time, waves["ref"], half, "fall")
    feedback = measure.crossings(time, waves["fb"], half, "rise")
    if reference.size < 3 or feedback.size < 3:
        raise MeasureError("ref or fb does not toggle")
    return reference, falls, feedback


def main():
    try:
        header, netlist, workdir, supply = measure.signoff_environment()
    except MeasureError as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    if not os.path.exists(os.path.join(ROOT, COSIM)):
        print(f"loop bench: {COSIM} is not built (make build)", file=sys.stderr)
        return 1

    began = clock.time()
    period = 1 / F_REF
    target = DIVIDE * F_REF
    try:
        # PRESET FROM A SHORT DCO RUN
        band, level, step, _ = preset_search(workdir, header, netlist, target)
        lsb_time = step / target * period
        print(f"loop bench: preset band {band} level {level:.3f}, {step / 1e6:.3f} MHz a LSB",
              file=sys.stderr)

        # HELD RUN: PRESET CHECK AND STARTING PHASE
        held_stop = (FIRST_DECISION + HELD_CYCLES + 1) * period
        time, waves = simulate(workdir, "held", header, netlist, preset_words(band, level, 0, 0),
                               supply, 0.0, held_stop)
        reference, _, feedback = edges(time, waves, supply)
        errors = pair_edges(reference, feedback, period)
        preset_error = drift_per_cycle(errors[FIRST_DECISION - 1:]) / lsb_time
        delay = (errors[FIRST_DECISION - 1] - PHASE_ERROR) % period
        if np.isnan(delay):
            raise MeasureError("the held run has no fb edge near the first decision")

        # CLOSED LOOP
        loop_stop = delay + (FIRST_DECISION + LOOP_CYCLES) * period
        time, waves = simulate(workdir, "loop", header, netlist, preset_words(band, level, BETA_LSB, ALPHA_LSB),
                               supply, delay, loop_stop)
        reference, falls, feedback = edges(time, waves, supply)
        errors = pair_edges(reference, feedback, period)
        samples = decisions(time, waves["early"], falls, supply / 2)
        initial_error = errors[FIRST_DECISION - 1]
        judged = slice(len(reference) - JUDGED_CYCLES, len(reference))
        band_width = lock_band(BETA_LSB, lsb_time)
        held_falls = falls[(falls > reference[judged][0]) & (falls < reference[-1])]
        early_judged = decisions(time, waves["early"], held_falls, supply / 2)
        window_feedback = feedback[(feedback >= reference[judged][0] - period / 2)]
        oscillator = measure.crossings(time, waves["tank"], 0.0, "rise")
        errors_count, counts = count_errors(window_feedback, oscillator)
        locked = is_locked(errors[judged], early_judged, band_width, errors_count)
        if abs(preset_error) > 1:
            locked = 0
        settle = settling_time(reference[FIRST_DECISION - 1:], errors[FIRST_DECISION - 1:], band_width)
        power = mean_power(time, waves["supply"], supply, reference[judged][0], reference[-1])
    except MeasureError as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(workdir, "loop_trace.csv"), "w") as handle:
        handle.write("ref_edge_s,phase_error_s,early\n")
        for edge, error in zip(reference, errors):
            sample = np.interp(edge + period / 2, time, waves["early"]) > supply / 2
            handle.write(f"{edge:.6e},{error:.6e},{int(sample)}\n")
    np.savetxt(os.path.join(workdir, "loop_code.csv"),
               np.column_stack([time[::20], waves["code"][::20]]), delimiter=",", header="time_s,code")

    print(f"locked = {locked}")
    print(f"count_errors = {errors_count}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"preset_error_lsb = {preset_error:.3f}")
    print(f"initial_error_ps = {initial_error * 1e12:.2f}")
    print(f"settle_ns = {(settle - reference[FIRST_DECISION - 1]) * 1e9:.2f}")
    print(f"lsb_time_ps = {lsb_time * 1e12:.3f}")
    print(f"run_minutes = {(clock.time() - began) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
