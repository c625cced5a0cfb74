import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 10e-9


# PRESET WORDS

def test_preset_words_of_a_known_preset():
    words = loop.preset_words(7, 131.5, 4, 4 / 256)
    assert words[:8] == [1, 7, 131, 0x8000, 0x0000, 0x0010, 0x1000, 0x0000]
    assert len(words) == 16


def test_preset_words_reject_out_of_range():
    with pytest.raises(MeasureError):
        loop.preset_words(16, 100, 4, 0)
    with pytest.raises(MeasureError):
        loop.preset_words(3, 256.0, 4, 0)


# PHASE ERRORS

def test_pair_edges_sign_is_fb_minus_ref():
    reference = np.arange(5) * PERIOD
    late = loop.pair_edges(reference, reference + 60e-12, PERIOD)
    early = loop.pair_edges(reference, reference - 60e-12, PERIOD)
    assert np.allclose(late, 60e-12)
    assert np.allclose(early, -60e-12)


def test_pair_edges_marks_a_missing_edge():
    reference = np.arange(4) * PERIOD
    feedback = np.array([0.0, PERIOD, 3 * PERIOD + 1e-12]) + 5e-12
    errors = loop.pair_edges(reference, feedback, PERIOD)
    assert np.isnan(errors[2])
    assert errors[0] == pytest.approx(5e-12)
    with pytest.raises(MeasureError):
        loop.pair_edges([], feedback, PERIOD)


def test_decisions_sample_at_given_times():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    early = np.array([0.0, 1.8, 1.8, 0.0])
    assert list(loop.decisions(time, early, [0.2, 1.5, 2.9], 0.9)) == [0, 1, 0]
    with pytest.raises(MeasureError):
        loop.decisions(time, early, [], 0.9)


def logic_waves(taken, supply=1.8):
    """A decision pin that holds each decision from the falling edge after its ref edge to the next."""
    reference = np.arange(len(taken) + 3) * PERIOD
    time = np.linspace(0, reference[-1] + PERIOD, 4001)
    pin = np.zeros(time.size)
    for index, decision in enumerate(taken):
        start = reference[index + loop.FIRST_DECISION] + PERIOD / 2
        pin[(time >= start) & (time < start + PERIOD)] = supply * decision
    return time, pin, reference


def test_logic_decisions_read_back_from_the_decision_pin():
    for taken in ([1, 0, 0, 1, 1], [0, 1, 1, 0, 0]):
        time, pin, reference = logic_waves(taken)
        assert list(loop.logic_decisions(time, pin, reference, 0.9)[:len(taken)]) == taken


def test_logic_decisions_fail_a_pin_between_levels_or_too_few_edges():
    time, pin, reference = logic_waves([1, 0, 1])
    pin[(time > reference[3]) & (time < reference[4])] = 0.8
    with pytest.raises(MeasureError):
        loop.logic_decisions(time, pin, reference, 0.9)
    with pytest.raises(MeasureError):
        loop.logic_decisions(time, pin, reference[:2], 0.9)
    with pytest.raises(MeasureError):
        loop.logic_decisions(time[time < reference[2]], pin[time < reference[2]], reference, 0.9)


# COUNTS

def test_count_errors_of_a_right_and_a_wrong_divider():
    oscillator = np.arange(0, 10 * PERIOD, PERIOD / 32) + PERIOD / 64
    feedback = np.arange(0, 9 * PERIOD, PERIOD)
    assert loop.count_errors(feedback, oscillator)[0] == 0
    assert loop.count_errors(feedback[::2], oscillator)[0] == 4
    thirty_one = np.arange(0, 10 * PERIOD, PERIOD / 31) + PERIOD / 64
    assert loop.count_errors(feedback, thirty_one)[0] == 8
    with pytest.raises(MeasureError):
        loop.count_errors([0.0], oscillator)


# LOCK

def test_lock_band_of_beta_and_lsb_time():
    assert loop.lock_band(4, 1.25e-12) == pytest.approx(30e-12)
    assert loop.lock_band(8, 1.25e-12) == pytest.approx(50e-12)


def test_mean_power_of_a_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -10e-3)
    assert loop.mean_power(time, current, 1.8, 0, 1e-6) == pytest.approx(18e-3)
    assert loop.mean_power(time, 2 * current, 1.8, 0, 1e-6) == pytest.approx(36e-3)
    with pytest.raises(MeasureError):
        loop.mean_power(time, current, 1.8, 2e-6, 3e-6)


# PRESET CHOICE

def band_table(top, step, bands, codes=(64, 128, 192), band_step=40e6):
    return {(band, code): top - band * band_step - code * step for band in bands for code in codes}


def test_choose_preset_finds_the_code():
    table = band_table(3.5e9, 0.4e6, range(5, 10))
    band, level, step, fit = loop.choose_preset(table, 3.2e9)
    assert table[(band, 64)] - (level - 64) * 0.4e6 == pytest.approx(3.2e9, rel=1e-9)
    assert step == pytest.approx(0.4e6)
    assert np.polyval(fit, level) == pytest.approx(3.2e9, rel=1e-9)
    assert abs(level - 127.5) < 50


def test_choose_preset_prefers_the_level_near_mid_scale():
    table = band_table(3.5e9, 0.4e6, (6, 7))
    band, level, _, _ = loop.choose_preset(table, table[(7, 128)])
    assert (band, round(level)) == (7, 128)
    reversed_table = dict(reversed(list(table.items())))
    band, level, _, _ = loop.choose_preset(reversed_table, table[(7, 128)])
    assert (band, round(level)) == (7, 128)


def test_choose_preset_fails_out_of_range_or_rising():
    table = band_table(3.5e9, 0.4e6, (6, 7))
    with pytest.raises(MeasureError):
        loop.choose_preset(table, 4.0e9)
    rising = band_table(3.5e9, -0.4e6, (6,))
    with pytest.raises(MeasureError):
        loop.choose_preset(rising, 3.26e9)


def test_choose_preset_extends_past_the_measured_codes():
    table = band_table(3.5e9, 0.4e6, (7,))
    target = table[(7, 64)] + 20 * 0.4e6
    with pytest.raises(MeasureError):
        loop.choose_preset(table, target)
    band, level, _, _ = loop.choose_preset(table, target, extend=True)
    assert (band, level) == (7, pytest.approx(44.0))


# BAND SCAN

def test_nearest_band_from_a_capacitive_scan():
    inductance, fixed, step = 1e-9, 2.0e-12, 60e-15
    frequency = {band: 1 / (2 * np.pi * np.sqrt(inductance * (fixed + band * step))) for band in (0, 5, 10, 15)}
    target = 1 / (2 * np.pi * np.sqrt(inductance * (fixed + 7 * step)))
    assert loop.nearest_band(frequency, target) == 7
    assert loop.nearest_band(dict(reversed(list(frequency.items()))), target) == 7
    assert loop.nearest_band(frequency, 10e9) == 0
    assert loop.nearest_band(frequency, 1e9) == 15
    with pytest.raises(MeasureError):
        loop.nearest_band({3: 3.2e9}, 3.2e9)
    with pytest.raises(MeasureError):
        loop.nearest_band({0: 3.0e9, 5: 3.2e9}, 3.1e9)


# LOGS

def test_check_log_allows_reversals_only_while_the_preset_loads():
    early = "Error: time reversal (3.9e-11->3.650860095e-11) in Icarus Shim VPI!\n"
    late = "Error: time reversal (2.5e-08->2.49e-08) in Icarus Shim VPI!\n"
    loop.check_log("Circuit: rioma\n" + early)
    with pytest.raises(MeasureError):
        loop.check_log(early + late)
    with pytest.raises(MeasureError):
        loop.check_log("Error: -8283.23 out of range for cosh\n")
    with pytest.raises(MeasureError):
        loop.check_log("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(MeasureError):
        loop.check_log("rioma_cosim: preset.hex has no valid word 3, so the logic stops\nFATAL: $fatal(1)\n")


# INTEGRATOR

def test_integrator_after_counts_decisions():
    assert loop.integrator_after(100.0, 0.0625, [1, 1, 0, 1]) == pytest.approx(100.125)
    assert loop.integrator_after(100.0, 0.0625, [0, 0, 0, 1]) == pytest.approx(99.875)
    assert loop.integrator_after(0.03, 0.0625, [0]) == 0.0
    with pytest.raises(MeasureError):
        loop.integrator_after(100.0, 0.0625, [1, 2])


# EDGES

def test_transition_time_of_a_known_ramp():
    time = np.linspace(0, 1e-9, 10001)
    rising = np.clip((time - 0.2e-9) / 100e-12, 0, 1) * 1.8
    assert loop.transition_time(time, rising, 0, 1.8, "rise", 0) == pytest.approx(80e-12, abs=0.2e-12)
    falling = 1.8 - np.clip((time - 0.2e-9) / 200e-12, 0, 1) * 1.8
    assert loop.transition_time(time, falling, 0, 1.8, "fall", 0) == pytest.approx(160e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        loop.transition_time(time, rising, 0, 1.8, "rise", 0.5e-9)


def test_wrapped_delay_takes_the_preceding_edge_modulo_a_period():
    tank = np.arange(0, 40) * 312.5e-12
    feedback = tank[[8, 16, 24]] + 400e-12
    assert loop.wrapped_delay(feedback, tank, 312.5e-12) == pytest.approx(87.5e-12)
    with pytest.raises(MeasureError):
        loop.wrapped_delay(feedback, [], 312.5e-12)


# DECISION POINT

def test_decision_point_of_a_clean_detector():
    errors = np.array([-30, -12, -4, 2, 9, 25]) * 1e-12
    early = np.array([1, 1, 1, 0, 0, 0])
    point, aperture = loop.decision_point(errors, early)
    assert point == pytest.approx(-1e-12)
    assert aperture == pytest.approx(3e-12)
    point, aperture = loop.decision_point(errors[::-1], early[::-1])
    assert point == pytest.approx(-1e-12)


def test_decision_point_with_an_offset_and_an_exception():
    errors = np.array([-40, -31, -29, -27.5, -26, -20, -5, 10]) * 1e-12
    early = np.array([1, 1, 1, 0, 1, 0, 0, 0])
    point, aperture = loop.decision_point(errors, early)
    assert -29e-12 < point < -20e-12
    assert aperture >= abs(-26e-12 - point) - 1e-15
    assert loop.decision_point(errors[::-1], early[::-1])[0] == pytest.approx(point)


def test_decision_point_needs_both_decisions_and_whole_errors():
    with pytest.raises(MeasureError):
        loop.decision_point([1e-12, 2e-12], [1, 1])
    with pytest.raises(MeasureError):
        loop.decision_point([1e-12, np.nan], [1, 0])
    with pytest.raises(MeasureError):
        loop.decision_point([1e-12], [1, 0])


def test_sign_errors_beyond_the_aperture():
    errors = np.array([-10, -1, 1, 10]) * 1e-12
    assert loop.sign_errors(errors, [1, 0, 1, 0], 0.0, 2e-12) == 0
    assert loop.sign_errors(errors, [0, 1, 0, 1], 0.0, 2e-12) == 2
    assert loop.sign_errors(errors, [1, 1, 0, 0], -20e-12, 2e-12) == 2


# LOCK RULE

def test_lock_cycle_finds_the_first_held_run():
    errors = np.concatenate([[60, 40, 31], np.full(32, 5), [40]]) * 1e-12
    assert loop.lock_cycle(errors, 0.0, 30e-12) == 3
    assert loop.lock_cycle(errors[:-3], 0.0, 30e-12) is None
    assert loop.lock_cycle(errors - 20e-12, -20e-12, 30e-12) == 3
    assert loop.lock_cycle(errors, 20e-12, 30e-12) == 1


# TEN CYCLES

LSB_TIME = 1.1e-12


def bang_bang(start_error, cycles=10, step=-20e-12, point=0.0, gain=LSB_TIME, invert=False):
    """A bang-bang loop with two cycles of delay, as the ten cycles see it."""
    errors, early, codes, feedback = [start_error], [], [], [0.0]
    previous = 1
    for n in range(cycles):
        decision = int(errors[n] < point)
        early.append(1 - decision if invert else decision)
        code = 128 + loop.BETA_LSB * (1 if previous else -1)
        codes.append(code)
        previous = decision
        period = loop.PERIOD + gain * (code - 128)
        feedback.append(feedback[-1] + period)
        errors.append(errors[-1] + period - loop.PERIOD + (step if n == 0 else 0.0))
    return np.array(errors[:cycles]), np.array(early), np.array(codes[:cycles - 1]), np.array(feedback[:cycles])


def judge(errors, early, codes, feedback, settled=3e-12, limit=6e-12):
    counts = np.full(feedback.size - 1, 32)
    return loop.judge_cycles(errors, early, codes, feedback, counts, settled, limit, 0.0, 1e-12, 27e-12, LSB_TIME)


def test_judge_cycles_passes_a_locked_loop():
    checks, ratios = judge(*bang_bang(3e-12))
    assert all(checks.values()), checks
    assert np.allclose(ratios, 1.0)


def test_judge_cycles_fails_a_start_one_dco_period_off():
    errors, early, codes, feedback = bang_bang(3e-12)
    checks, _ = judge(errors + loop.DCO_PERIOD, early, codes, feedback)
    assert not checks["first_error"] and not checks["early_sign"] and not checks["back_in_band"]
    checks, _ = judge(*bang_bang(3e-12 + loop.DCO_PERIOD))
    assert not checks["first_error"]


def test_judge_cycles_fails_early_inverted():
    errors, early, codes, feedback = bang_bang(3e-12)
    checks, _ = judge(errors, 1 - early, codes, feedback)
    assert not checks["early_sign"] and not checks["correction_sign"]


def test_judge_cycles_fails_a_gain_off_by_a_factor_of_two():
    for gain in (2 * LSB_TIME, LSB_TIME / 2):
        checks, _ = judge(*bang_bang(3e-12, gain=gain))
        assert not checks["correction_slope"]
    checks, _ = judge(*bang_bang(3e-12, gain=1.15 * LSB_TIME))
    assert checks["correction_slope"]


def test_judge_cycles_fails_a_wrong_count():
    errors, early, codes, feedback = bang_bang(3e-12)
    counts = np.full(feedback.size - 1, 32)
    counts[4] = 31
    checks, _ = loop.judge_cycles(errors, early, codes, feedback, counts, 3e-12, 6e-12, 0.0, 1e-12, 27e-12,
                                  LSB_TIME)
    assert not checks["count"]


def test_corrections_known_ratios_and_garbled_inputs():
    feedback = np.cumsum([0, 10e-9, 10e-9 + 8 * LSB_TIME, 10e-9, 10e-9 + 8 * LSB_TIME])
    codes = np.array([124, 132, 124, 132])
    ratios, wrong = loop.corrections(feedback, codes, [1, 0, 1, 0], LSB_TIME, 4)
    assert np.allclose(ratios, 1.0) and wrong == 0
    ratios, wrong = loop.corrections(feedback, codes, [0, 1, 0, 1], LSB_TIME, 4)
    assert wrong == 3
    with pytest.raises(MeasureError):
        loop.corrections(feedback, np.full(4, 128), [1, 0, 1, 0], LSB_TIME, 4)
    with pytest.raises(MeasureError):
        loop.corrections(feedback[:2], codes, [1], LSB_TIME, 4)


def test_corrections_count_a_step_that_the_mean_code_splits():
    # The banks moved 0.4 ns before the edge that starts period 2, so period 1 takes 0.23 LSB.
    codes = np.array([191, 191.23, 195.0, 195.36])
    feedback = np.cumsum([0, *(10e-9 + (codes - 191) * LSB_TIME)])
    ratios, wrong = loop.corrections(feedback, codes, [1, 1, 1, 1], LSB_TIME, 4)
    assert ratios == pytest.approx([1.0]) and wrong == 0
    ratios, wrong = loop.corrections(feedback, codes, [1, 0, 1, 1], LSB_TIME, 4)
    assert wrong == 1


# STEP RESPONSE

def test_step_figures_of_a_linear_recovery():
    edges = np.arange(8) * 10e-9
    errors = np.array([0, -20, -20, -15, -10, -5, 0, 5]) * 1e-12
    settle, rise = loop.step_figures(edges, errors, -20e-12)
    assert settle == pytest.approx(50e-9)
    assert rise == pytest.approx(32e-9)
    settle, rise = loop.step_figures(edges, -errors, 20e-12)
    assert (settle, rise) == (pytest.approx(50e-9), pytest.approx(32e-9))


def test_step_figures_fail_a_wrong_sign_or_no_recovery():
    edges = np.arange(8) * 10e-9
    errors = np.array([0, -20, -20, -15, -10, -5, 0, 5]) * 1e-12
    with pytest.raises(MeasureError):
        loop.step_figures(edges, errors, 20e-12)
    with pytest.raises(MeasureError):
        loop.step_figures(edges, np.array([0, -20, -20, -20, -19, -18, -17, -16]) * 1e-12, -20e-12)
    with pytest.raises(MeasureError):
        loop.step_figures(edges, np.append(errors[:-1], np.nan), -20e-12)


def test_agreement_both_ways():
    assert loop.agreement(12.0, 10.0) == pytest.approx(20.0)
    assert loop.agreement(10.0, 12.0) == pytest.approx(100 * 2 / 12)
    with pytest.raises(MeasureError):
        loop.agreement(10.0, 0.0)


# MODEL OUTPUT

MODEL_TEXT = "".join(f"cycle {n} error_ps {3.0 - 2 * n:.2f} early {int(n > 1)} code {128 + n}\n" for n in range(3))


def test_parse_model_reads_the_cycles():
    errors, early = loop.parse_model(MODEL_TEXT + "DONE\n", 3)
    assert np.allclose(errors, [3e-12, 1e-12, -1e-12])
    assert list(early) == [0, 0, 1]


def test_parse_model_fails_garbled_output():
    with pytest.raises(MeasureError):
        loop.parse_model(MODEL_TEXT, 3)
    with pytest.raises(MeasureError):
        loop.parse_model(MODEL_TEXT + "DONE\n", 4)
    with pytest.raises(MeasureError):
        loop.parse_model(MODEL_TEXT.replace("error_ps 1.00", "error_ps one") + "DONE\n", 3)
    with pytest.raises(MeasureError):
        loop.parse_model(MODEL_TEXT.replace("cycle 1", "cycle 2") + "DONE\n", 3)


# TUNING TABLE

def test_dco_curve_is_the_fit_itself():
    fit = np.array([-1e2, -0.4e6, 3.3e9])
    values = loop.dco_curve(fit)
    assert values.size == 256
    assert values[120] == pytest.approx(np.polyval(fit, 120))
    with pytest.raises(MeasureError):
        loop.dco_curve(-fit)


def test_plant_delays_keep_ck_sd_after_fb_and_under_one_dco_period():
    dco_period = 312.5e-12
    for offset, divider, clock in ((1000e-12, 1540e-12, 40e-12), (2400e-12, 290e-12, 190e-12)):
        plant_divider, plant_clock = loop.plant_delays(290e-12, offset, dco_period)
        assert plant_divider == pytest.approx(divider, abs=1e-16)
        assert plant_clock == pytest.approx(clock, abs=1e-16)
        assert (plant_clock - plant_divider) % (8 * dco_period) == pytest.approx(offset, abs=1e-16)
    with pytest.raises(MeasureError):
        loop.plant_delays(290e-12, np.nan, dco_period)


def test_clock_offset_from_fb_and_ck_sd_rises_near_and_far_from_a_wrap():
    dco_period = 312.5e-12
    feedback = np.arange(4) * 32 * dco_period + 1e-9
    for offset in (700e-12, 2495e-12, 3e-12):
        clocks = np.sort(np.concatenate([feedback + offset + step * 8 * dco_period for step in range(4)]))
        clocks = clocks + np.tile([0.5e-12, -0.5e-12], clocks.size // 2)
        assert loop.clock_offset(clocks, feedback, 8 * dco_period) == pytest.approx(offset % 2.5e-9, abs=1e-13)
    with pytest.raises(MeasureError):
        loop.clock_offset(feedback[:1], feedback, 8 * dco_period)
    with pytest.raises(MeasureError):
        loop.clock_offset(feedback + np.array([0, 0.6e-9, 1.2e-9, 1.9e-9]), feedback, 8 * dco_period)


def test_clock_phase_in_dco_cycles():
    assert loop.clock_phase(290e-12, 700e-12, 3.2e9) == pytest.approx(3.168)
    assert loop.clock_phase(290e-12, 2400e-12, 3.2e9) == pytest.approx((2690e-12 * 3.2e9) % 8)
    with pytest.raises(MeasureError):
        loop.clock_phase(290e-12, 700e-12, 0.0)


def test_bank_codes_average_a_dither_and_skip_the_step():
    reference = np.arange(4) * PERIOD
    time = np.linspace(0, 3 * PERIOD, 30001)
    bank = np.where((time // 1.25e-9) % 2 == 1, 129.0, 128.0)
    # 8 LSB higher from 1 ns after the second edge, inside the window that the tank settles in
    bank[time >= reference[1] + 1e-9] += 8
    codes = loop.bank_codes(time, bank, reference)
    # the window from 3 to 10 ns of each cycle holds 3.75 ns of the upper code
    assert codes == pytest.approx([128 + 3.75 / 7, 136 + 3.75 / 7, 136 + 3.75 / 7], abs=1e-3)
    with pytest.raises(MeasureError):
        loop.bank_codes(time[time < 1.5 * PERIOD], bank[time < 1.5 * PERIOD], reference)


# BEHAVIOURAL OSCILLATOR

OSCILLATOR_ARGUMENTS = ["+band=7", "+center=128", "+f_hz=3.2e9", "+slope_hz=-0.4e6", "+curve_hz=0",
                        "+divider_delay_s=300e-12", "+skew_s=-5e-12", "+clock_phase=0", "+first_edge_s=20.06e-9",
                        "+hold_s=1e-9", "+start_code=128"]


def run_oscillator(tmp_path, arguments):
    root = os.path.join(os.path.dirname(__file__), "..")
    output = tmp_path / "oscillator.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "loop_oscillator_tb", "-o", str(output),
                               os.path.join(root, "tests", "cases", "loop_oscillator_tb.sv"),
                               os.path.join(root, "rtl", "cosim", "rioma_oscillator_cosim.sv")],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(output), *arguments], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if "$finish" not in line]
    assert lines[-1] == "DONE"

    def times(name):
        return np.array([float(line.split()[1]) for line in lines if line.startswith(name + " ")]) * 1e-15

    fitted = [line for line in lines if line.startswith("fitted")][0].split()[1]
    return times("rise"), times("fbb_fall"), times("clock"), fitted, result.stdout


def test_oscillator_period_phase_and_code_step_on_a_boundary(tmp_path):
    rises, falls, clocks, fitted, _ = run_oscillator(tmp_path, OSCILLATOR_ARGUMENTS)
    assert rises[1] == pytest.approx(20.06e-9, abs=1e-15)
    assert rises[2] - rises[1] == pytest.approx(32 / 3.2e9, abs=1e-15)
    # The code rises 16 LSB at the ck_sd rise of 39.76 ns, which is also the tank crossing
    # of the fb rise at 40.06 ns, so that rise keeps its time and the next period is the new one.
    lower = 3.2e9 - 16 * 0.4e6
    assert rises[3] == pytest.approx(40.06e-9, abs=1e-15)
    assert rises[4] - rises[3] == pytest.approx(32 / lower, abs=1e-15)
    assert rises[5] - rises[4] == pytest.approx(32 / lower, abs=1e-15)
    assert falls[1] - rises[1] == pytest.approx(-5e-12, abs=1e-15)
    assert fitted == "0"


def test_oscillator_clock_every_eight_cycles_at_its_phase(tmp_path):
    _, _, clocks, _, _ = run_oscillator(tmp_path, OSCILLATOR_ARGUMENTS)
    before = clocks[clocks < 39.7e-9]
    after = clocks[clocks > 39.8e-9]
    assert np.diff(before) == pytest.approx(8 / 3.2e9, abs=1e-15)
    assert before[-1] == pytest.approx(37.26e-9, abs=1e-15)
    assert np.any(np.abs(clocks - 39.76e-9) < 1e-15)
    assert np.diff(after[:4]) == pytest.approx(8 / (3.2e9 - 16 * 0.4e6), abs=1e-15)
    shifted = run_oscillator(tmp_path, [argument if not argument.startswith("+clock_phase") else "+clock_phase=3"
                                        for argument in OSCILLATOR_ARGUMENTS])[2]
    assert shifted[shifted < 39e-9][-1] == pytest.approx(37.26e-9 + 3 / 3.2e9, abs=1e-15)


def test_oscillator_stops_without_its_fit_or_with_a_clock_phase_out_of_range(tmp_path):
    for arguments in (OSCILLATOR_ARGUMENTS[:-1],
                      [argument if not argument.startswith("+clock_phase") else "+clock_phase=8"
                       for argument in OSCILLATOR_ARGUMENTS]):
        _, _, _, fitted, text = run_oscillator(tmp_path, arguments)
        assert "Error:" in text and fitted == "0"


def test_check_settling_log_allows_reversals_within_one_step():
    small = "Error: time reversal (3.107124e-09->3.105135953e-09) in Icarus Shim VPI!\n"
    large = "Error: time reversal (3.2e-08->3.19e-08) in Icarus Shim VPI!\n"
    loop.check_settling_log("Circuit: rioma\n" + small)
    with pytest.raises(MeasureError):
        loop.check_settling_log(small + large)
    with pytest.raises(MeasureError):
        loop.check_settling_log(small + "doAnalyses: TRAN:  Timestep too small\n")


# PRESET RECENTRING

def test_recentred_level_follows_the_held_frequency():
    fit = np.array([0.0, -0.4e6, 3.25e9])
    assert loop.recentred_level(fit, 100, np.polyval(fit, 100), 3.2e9) == pytest.approx(125.0)
    assert loop.recentred_level(fit, 100, np.polyval(fit, 100) + 0.8e6, 3.2e9) == pytest.approx(127.0)
    assert loop.recentred_level(fit, 100, np.polyval(fit, 100) - 0.8e6, 3.2e9) == pytest.approx(123.0)
    with pytest.raises(MeasureError):
        loop.recentred_level(fit, 100, 4.0e9, 3.2e9)


def test_level_error_from_a_held_period():
    assert loop.level_error(loop.PERIOD, 80, 80.0, 1.1e-12) == pytest.approx(0.0)
    assert loop.level_error(loop.PERIOD + 2.2e-12, 80, 80.4, 1.1e-12) == pytest.approx(2.4)
    assert loop.level_error(loop.PERIOD - 2.2e-12, 80, 80.4, 1.1e-12) == pytest.approx(-1.6)
    with pytest.raises(MeasureError):
        loop.level_error(np.nan, 80, 80.0, 1.1e-12)


def test_tank_periods_of_a_known_sine():
    time = np.arange(0, 30e-9, 2e-12)
    tank = np.sin(2 * np.pi * 3.2e9 * time)
    reference = np.array([0.0, 10e-9, 20e-9, 30e-9 - 1e-12])
    assert np.allclose(loop.tank_periods(time, tank, reference), 10e-9, rtol=1e-6)
    slower = np.sin(2 * np.pi * 3.1e9 * time)
    assert np.allclose(loop.tank_periods(time, slower, reference), 32 / 3.1e9, rtol=1e-6)
    with pytest.raises(MeasureError):
        loop.tank_periods(time, tank, np.array([0.0, 2e-9]))


def test_corrections_take_the_slope_from_the_oscillator_periods():
    errors, early, codes, feedback = bang_bang(3e-12)
    periods = np.diff(feedback)
    ratios, wrong = loop.corrections(feedback, codes, early, LSB_TIME, 4, periods)
    assert np.allclose(ratios, 1.0) and wrong == 0
    stretched = loop.PERIOD + 2 * (periods - loop.PERIOD)
    ratios, _ = loop.corrections(feedback, codes, early, LSB_TIME, 4, stretched)
    assert np.allclose(ratios, 2.0)
    reversed_feedback = np.concatenate([[0.0], np.cumsum(2 * loop.PERIOD - periods)])
    _, wrong = loop.corrections(reversed_feedback, codes, early, LSB_TIME, 4, periods)
    assert wrong > 0
    with pytest.raises(MeasureError):
        loop.corrections(feedback, codes, early, LSB_TIME, 4, periods[:-1])


def test_band_table_fills_every_band_around_the_preset_band():
    scan = {band: (0.08e-18 + band * 0.004e-18) ** -0.5 for band in (0, 5, 10, 15)}
    rows = loop.band_table(7, [0, 128, 255], [3.3e9, 3.25e9, 3.2e9], scan)
    assert sorted({band for band, _, _ in rows}) == list(range(16))
    assert [row for row in rows if row[0] == 7] == [(7, 0, 3.3e9), (7, 128, 3.25e9), (7, 255, 3.2e9)]
    assert dict(((band, code), value) for band, code, value in rows)[(5, 128)] == scan[5]
    assert dict(((band, code), value) for band, code, value in rows)[(6, 128)] == pytest.approx(
        (0.08e-18 + 6 * 0.004e-18) ** -0.5)


def test_transistor_point_follows_the_cycles_own_decisions():
    errors = np.array([-30e-12, -20e-12, -10e-12, -2e-12])
    point, wrong = loop.transistor_point(errors, [1, 1, 1, 0], -1.78e-12, 20e-12, 0.18e-12)
    assert wrong == 0 and -10e-12 < point < -2e-12
    point, wrong = loop.transistor_point(errors[::-1], [0, 1, 1, 1], -1.78e-12, 20e-12, 0.18e-12)
    assert wrong == 0 and -10e-12 < point < -2e-12


def test_transistor_point_refuses_inverted_decisions_and_a_far_point():
    errors = np.array([-30e-12, -20e-12, -10e-12, -2e-12])
    assert loop.transistor_point(errors, [0, 0, 0, 1], -1.78e-12, 20e-12, 0.18e-12)[1] > 0
    assert loop.transistor_point(errors, [1, 1, 0, 0], -1.78e-12, 5e-12, 0.18e-12)[1] > 0
    with pytest.raises(MeasureError):
        loop.transistor_point(errors, [1, 1], -1.78e-12, 20e-12, 0.18e-12)


# SETTLING RUN'S DRIVERS AND RUN LENGTH

DIVIDER = """* divider
.subckt tspc_div16 inp inn fb fbb vdd vss
xflop4_third_p divided second4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xsplit_p split divided vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xsplit_n split divided vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xfirst_true_p first_true split vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xfirst_comp_p first_comp divided vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xfirst_couple_tp first_true first_comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xsecond_true_p second_true first_true vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xsecond_comp_p second_comp first_comp vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15
xdrive_fbb_p fbb second_comp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xdrive_fb_p fb second_true vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
.ends tspc_div16
"""


def test_output_drivers_are_taken_with_their_inputs(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER)
    lines, inputs = loop.output_drivers(str(netlist))
    assert inputs == {"fb": "second_true", "fbb": "second_comp"}
    assert lines[0] == ".subckt fb_drivers second_true second_comp fb fbb vdd vss" and lines[-1] == ".ends fb_drivers"
    assert [line.split()[0] for line in lines[1:-1]] == ["xdrive_fbb_p", "xdrive_fb_p"]


def test_output_drivers_missing_or_shared_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER.replace("tspc_div16", "other"))
    with pytest.raises(MeasureError):
        loop.output_drivers(str(netlist))
    netlist.write_text("\n".join(line for line in DIVIDER.splitlines() if not line.startswith("xdrive_fb_p")))
    with pytest.raises(MeasureError):
        loop.output_drivers(str(netlist))
    netlist.write_text(DIVIDER.replace("xdrive_fbb_p fbb second_comp", "xdrive_fbb_p fbb second_true"))
    with pytest.raises(MeasureError):
        loop.output_drivers(str(netlist))
    netlist.write_text(DIVIDER.replace("xdrive_fb_p fb second_true vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15",
                                       "xdrive_fb_p fb second_true vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15\n"
                                       "xdrive_fb_n fb first_true vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15"))
    with pytest.raises(MeasureError):
        loop.output_drivers(str(netlist))


def test_stage_delay_from_each_input_edge_to_the_next_output_edge():
    inputs = np.arange(6) * PERIOD + 1e-9
    outputs = inputs + 120e-12
    assert loop.stage_delay(outputs, inputs) == pytest.approx(120e-12)
    assert loop.stage_delay(outputs[1:], inputs) == pytest.approx(120e-12)
    assert loop.stage_delay(inputs + 4e-9, inputs) == pytest.approx(4e-9)
    with pytest.raises(MeasureError):
        loop.stage_delay(inputs + 6e-9, inputs)
    with pytest.raises(MeasureError):
        loop.stage_delay(inputs - 1e-9, inputs)


def test_judged_cycles_follow_the_predicted_recovery():
    assert loop.judged_cycles(55.9e-9) == 10
    assert loop.judged_cycles(43.1e-9) == 10
    assert loop.judged_cycles(77.0e-9) == 12
    assert loop.judged_cycles(75.0e-9) == 11
    assert loop.judged_cycles(83.3e-9) == 12
    assert loop.judged_cycles(84e-9) == 13
    assert loop.judged_cycles(400e-9) == loop.MOST_CYCLES
    with pytest.raises(MeasureError):
        loop.judged_cycles(-1e-9)
    with pytest.raises(MeasureError):
        loop.judged_cycles(float("nan"))


def test_edge_skew_takes_the_nearest_fall_of_each_rise():
    rises = np.arange(4) * PERIOD + 2e-9
    assert loop.edge_skew(rises, rises - 3.5e-12) == pytest.approx(-3.5e-12)
    assert loop.edge_skew(rises, rises + 3.5e-12) == pytest.approx(3.5e-12)
    assert loop.edge_skew(rises, np.concatenate([rises + 5e-12, rises + PERIOD / 2])) == pytest.approx(5e-12)
    with pytest.raises(MeasureError):
        loop.edge_skew(rises, [])


def test_tank_frequency_from_crossings_after_the_start():
    rises = 1e-9 + np.arange(400) / 3.2005e9
    assert loop.tank_frequency(rises, 0.0) == pytest.approx(3.2005e9, rel=1e-9)
    slow_start = np.concatenate([rises[:100] * 1.001, rises[100:]])
    assert loop.tank_frequency(slow_start, rises[100] - 1e-12) == pytest.approx(3.2005e9, rel=1e-9)
    with pytest.raises(MeasureError):
        loop.tank_frequency(rises, rises[-10])


def test_receiver_delays_from_the_board_crossings_through_the_step():
    delay, step_time = 10.7e-9, 10.7e-9 + 2 * PERIOD
    board = delay + PERIOD / 4 + np.arange(1, 8) * PERIOD
    board = np.where(board > step_time, board + 20e-12, board)
    receiver = 913e-12 + np.arange(7) * 1.5e-12
    found = loop.receiver_delays(board + receiver, delay, 20e-12, step_time)
    assert np.allclose(found, receiver, atol=1e-16)
    ignored = loop.receiver_delays(board + receiver, delay, 0.0, step_time)
    assert np.allclose(ignored[3:] - receiver[3:], 20e-12, atol=1e-16)
    with pytest.raises(MeasureError):
        loop.receiver_delays([delay], delay, 20e-12, step_time)


# DETECTOR SEARCH

SEARCH_ARGUMENTS = ["+cycles=8"] + [f"+ref_{index}_s={3.1 + 10 * index}e-9" for index in range(1, 9)] + ["+period_s=10e-9", "+lead_s=100e-12", "+skew_s=-3e-12", "+low_s=-72e-12", "+high_s=40e-12"]


def run_search(tmp_path, arguments):
    root = os.path.join(os.path.dirname(__file__), "..")
    output = tmp_path / "search.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "loop_search_tb", "-o", str(output),
                               os.path.join(root, "tests", "cases", "loop_search_tb.sv"),
                               os.path.join(root, loop.SEARCH_SOURCE)], capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(output), *arguments], capture_output=True, text=True, timeout=120)


def test_search_halves_its_bracket_onto_the_decision_point(tmp_path):
    for point in (-23.3, 1.7):
        result = run_search(tmp_path, [f"+point_s={point}e-12", *SEARCH_ARGUMENTS])
        assert result.returncode == 0, result.stderr
        lines = result.stdout.splitlines()
        errors = [float(line.split()[1]) for line in lines if line.startswith("error ")]
        low, high = (float(value) for value in [line for line in lines if line.startswith("bracket")][0].split()[1:])
        assert errors[0] == pytest.approx(-16.0, abs=1e-3)
        assert errors[1] == pytest.approx(-44.0 if point < -16 else 12.0, abs=1e-3)
        assert low < point <= high and high - low == pytest.approx(112 / 2 ** (len(errors) - 1), abs=1e-3)
        assert [line for line in lines if line.startswith("skew")][0] == "skew -3.0000"


def test_search_stops_without_its_settings_or_with_an_empty_bracket(tmp_path):
    missing = run_search(tmp_path, ["+point_s=0", *SEARCH_ARGUMENTS[1:]])
    assert missing.returncode != 0 and "cycles" in missing.stdout + missing.stderr
    inverted = run_search(tmp_path, ["+point_s=0", *SEARCH_ARGUMENTS[:-2], "+low_s=40e-12", "+high_s=-72e-12"])
    assert inverted.returncode != 0
    late = run_search(tmp_path, ["+point_s=0", "+ref_1_s=3.1e-9", *SEARCH_ARGUMENTS])
    assert late.returncode != 0 and "ref fell" in late.stdout + late.stderr
    assert inverted.returncode != 0


def test_expected_edges_follow_the_receiver_settling():
    periods = 10e-9 + 1.2e-12 * 0.5 ** np.arange(8)
    edges = 13.3e-9 + np.concatenate([[0], np.cumsum(periods)])
    assert loop.expected_edges(edges[:3], 7) == pytest.approx(edges[:7], abs=1e-16)
    assert loop.expected_edges(edges[:3], 2) == pytest.approx(edges[:2], abs=1e-16)
    # a growing excess is not carried on
    growing = np.array([0, 10.001e-9, 20.003e-9])
    assert np.diff(loop.expected_edges(growing, 5))[2:] == pytest.approx(10e-9 + 2e-12 * 0.9 ** np.arange(1, 3))
    with pytest.raises(MeasureError):
        loop.expected_edges(edges[:2], 5)


def test_search_targets_replay_the_bracket():
    targets = loop.search_targets([1, 0, 0, 1], -72e-12, 40e-12)
    assert targets * 1e12 == pytest.approx([-16, 12, -2, -9])
