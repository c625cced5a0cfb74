import os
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

def test_lock_band():
    assert loop.lock_band(4, 1.25e-12) == pytest.approx(30e-12)
    assert loop.lock_band(8, 1.25e-12) == pytest.approx(50e-12)


def test_is_locked_needs_both_signs_band_and_counts():
    band = 30e-12
    errors = np.array([5e-12, -8e-12, 12e-12, -3e-12])
    assert loop.is_locked(errors, [0, 1, 0, 1], band, 0) == 1
    assert loop.is_locked(errors, [1, 1, 1, 1], band, 0) == 0
    assert loop.is_locked(errors, [0, 0, 0, 0], band, 0) == 0
    assert loop.is_locked(errors, [0, 1, 0, 1], band, 1) == 0
    assert loop.is_locked(np.append(errors, 31e-12), [0, 1, 0, 1], band, 0) == 0
    assert loop.is_locked(np.append(errors, -31e-12), [0, 1, 0, 1], band, 0) == 0
    assert loop.is_locked(np.append(errors, np.nan), [0, 1, 0, 1], band, 0) == 0
    with pytest.raises(MeasureError):
        loop.is_locked([], [0, 1], band, 0)


def test_settling_time_finds_the_last_exit():
    edges = np.arange(6) * PERIOD
    errors = np.array([60e-12, 40e-12, 20e-12, 35e-12, 10e-12, -5e-12])
    assert loop.settling_time(edges, errors, 30e-12) == edges[4]
    assert loop.settling_time(edges, -errors, 30e-12) == edges[4]
    with pytest.raises(MeasureError):
        loop.settling_time(edges, np.append(errors[:-1], 50e-12), 30e-12)


def test_drift_per_cycle_sign_and_size():
    errors = 3e-12 + 1.25e-12 * np.arange(6)
    assert loop.drift_per_cycle(errors) == pytest.approx(1.25e-12)
    assert loop.drift_per_cycle(-errors) == pytest.approx(-1.25e-12)
    with pytest.raises(MeasureError):
        loop.drift_per_cycle([1e-12, np.nan, 2e-12])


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
    band, level, step, _ = loop.choose_preset(table, 3.2e9)
    assert table[(band, 64)] - (level - 64) * 0.4e6 == pytest.approx(3.2e9, rel=1e-9)
    assert step == pytest.approx(0.4e6)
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
