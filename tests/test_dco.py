import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dco  # noqa: E402
import dco_settling  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402


def linear_table(top=3.5e9, band_step=40e6, fine_range=100e6):
    table = {}
    for band in dco.BANDS:
        high = top - band * band_step
        for fine in (0, 64, 128, 192, 255):
            table[(band, fine)] = high - fine_range * fine / 255
    return table


def sampled_sine(frequency, stop, step=dco.MAX_STEP, amplitude=0.7, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


# CODES

def test_fine_code_splits_into_units_and_binary_bits():
    levels = dco.code_levels(5, 22)
    assert [levels[f"band{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    assert levels["fine_t0"] == 1 and levels["fine_t1"] == 0
    assert [levels[f"fine_b{bit}"] for bit in range(4)] == [0, 1, 1, 0]
    full = dco.code_levels(0, 255)
    assert sum(full[f"fine_t{unit}"] for unit in range(15)) == 15
    assert all(full[f"fine_b{bit}"] == 1 for bit in range(4))
    for band, fine in ((3, 0), (9, 129), (15, 254)):
        levels = dco.code_levels(band, fine)
        units = sum(levels[f"fine_t{unit}"] for unit in range(15))
        assert 16 * units + sum(levels[f"fine_b{bit}"] << bit for bit in range(4)) == fine


def test_code_out_of_range_fails():
    with pytest.raises(MeasureError):
        dco.code_levels(16, 0)
    with pytest.raises(MeasureError):
        dco.code_levels(0, 256)


def test_bench_settings_cover_every_band_and_the_profiles():
    settings = dco.bench_settings()
    assert len(settings) == 41
    for band in dco.BANDS:
        assert (band, 0) in settings and (band, 255) in settings
    for band in dco.PROFILE_BANDS:
        for fine in dco.PROFILE_CODES:
            assert (band, fine) in settings


def test_code_sources_hold_each_setting_through_its_window(tmp_path):
    settings = [(0, 0), (15, 255), (7, 128)]
    deck = tmp_path / "deck.sp"
    dco.write_deck(str(deck), settings, "header.spice", "cells.spice", 2e-9, 3e-9, "data.txt")
    text = deck.read_text()
    slot = 5e-9
    for pin in ("band0", "band3", "fine_t0", "fine_t7", "fine_t8", "fine_b1"):
        points = re.search(rf"^vcode_{pin} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
        times = [float(value) for value in points[0::2]]
        values = points[1::2]
        for index, (band, fine) in enumerate(settings):
            middle = dco.START + index * slot + 2e-9 + 1.5e-9
            level = values[max(k for k, moment in enumerate(times) if moment <= middle)]
            expected = "{vdd}" if dco.code_levels(band, fine)[pin] else "0"
            assert level == expected, (pin, index)


def kit_cell_devices(name):
    path = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    counts = {}
    with open(path) as handle:
        lines = iter(handle.read().splitlines())
    for line in lines:
        if line.split()[:2] == [".subckt", name]:
            break
    for line in lines:
        if line.startswith(".ends"):
            return counts
        words = line.split()
        sizes = {key: float(value.rstrip("u")) * 1e-6 for key, value in (word.split("=") for word in words[6:])}
        key = (words[5], round(sizes["w"], 3), round(sizes["l"], 3))
        counts[key] = counts.get(key, 0) + 1
    raise AssertionError(f"{name} not in the standard cells")


def test_merged_entry_holds_every_device_of_the_kit_cell(tmp_path):
    deck = tmp_path / "deck.sp"
    dco.write_deck(str(deck), [(7, 128)], "header.spice", "cells.spice", 2e-9, 3e-9, "data.txt")
    merged = {}
    for line in deck.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("xentry"):
            sizes = dict(word.split("=") for word in words[6:])
            assert words[1:3] == ["entry_out", "ser_clk"]
            merged[(words[5], float(sizes["w"]), float(sizes["l"]))] = int(sizes["m"])
    assert merged == kit_cell_devices("sky130_fd_sc_hd__clkinv_16")
    assert "sky130_fd_sc_hd.spice" not in deck.read_text()


# WINDOW FREQUENCY

def test_window_frequency_of_a_sampled_sine():
    time, signal = sampled_sine(3.2e9, 6e-9)
    assert dco.window_frequency(time, signal, 2e-9, 4e-9) == pytest.approx(3.2e9, rel=2e-6)


def test_window_frequency_resolves_a_twentieth_of_an_lsb():
    base, shifted = 3.2e9, 3.2e9 + 20e3
    time, signal = sampled_sine(base, 6e-9)
    _, other = sampled_sine(shifted, 6e-9)
    difference = dco.window_frequency(time, other, 2e-9, 4e-9) - dco.window_frequency(time, signal, 2e-9, 4e-9)
    assert difference == pytest.approx(20e3, abs=5e3)


def test_window_frequency_ignores_an_uneven_duty():
    time = np.arange(0.0, 6e-9, dco.MAX_STEP)
    signal = np.sin(2 * np.pi * 2.9e9 * time) + 0.3
    assert dco.window_frequency(time, signal, 1e-9, 5e-9) == pytest.approx(2.9e9, rel=2e-6)


def test_window_frequency_without_oscillation_fails():
    time = np.arange(0.0, 6e-9, dco.MAX_STEP)
    with pytest.raises(MeasureError):
        dco.window_frequency(time, 0.1 + 0 * time, 1e-9, 5e-9)


def test_window_frequency_with_a_missed_cycle_fails():
    time, signal = sampled_sine(3.2e9, 6e-9)
    signal[(time > 3e-9) & (time < 3.4e-9)] = 0.5
    with pytest.raises(MeasureError):
        dco.window_frequency(time, signal, 1e-9, 5e-9)


# SETTLING

def settling_tank(step, tau=1e-9, final=3.2e9, change=2e-9, stop=14e-9):
    time = np.arange(0.0, stop, dco.MAX_STEP)
    frequency = np.where(time < change, final - 30e6, final + step * np.exp(-(time - change) / tau))
    return time, 0.7 * np.sin(2 * np.pi * np.cumsum(frequency) * dco.MAX_STEP + 0.3)


def expected_wait(step, tau, window, tolerance):
    return tau * np.log(abs(step) * tau * (1 - np.exp(-window / tau)) / (window * tolerance))


@pytest.mark.parametrize("step", [20e6, -20e6])
@pytest.mark.parametrize("window", [0.5e-9, 1e-9, 2e-9])
def test_settling_time_of_an_exponential_approach(step, window):
    time, tank = settling_tank(step)
    wait = dco.settling_time(time, tank, 2e-9, 14e-9, 3.2e9, 40e3, window)
    assert wait == pytest.approx(expected_wait(step, 1e-9, window, 40e3), abs=0.35e-9)


def test_settling_time_follows_the_time_constant():
    time, fast = settling_tank(20e6, tau=0.5e-9)
    _, slow = settling_tank(20e6, tau=1e-9)
    short = dco.settling_time(time, fast, 2e-9, 14e-9, 3.2e9, 40e3, 1e-9)
    long = dco.settling_time(time, slow, 2e-9, 14e-9, 3.2e9, 40e3, 1e-9)
    assert short == pytest.approx(expected_wait(20e6, 0.5e-9, 1e-9, 40e3), abs=0.35e-9)
    assert long > 1.6 * short


def test_settling_time_of_a_settled_tank_is_the_first_window():
    time, tank = settling_tank(0.0)
    assert dco.settling_time(time, tank, 2e-9, 14e-9, 3.2e9, 40e3, 1e-9) < 0.35e-9


def test_settling_time_of_a_tank_that_never_settles_fails():
    time, tank = settling_tank(20e6, tau=5e-9)
    with pytest.raises(MeasureError):
        dco.settling_time(time, tank, 2e-9, 14e-9, 3.2e9, 40e3, 1e-9)


def test_settling_time_against_a_wrong_reference_fails():
    time, tank = settling_tank(20e6)
    with pytest.raises(MeasureError):
        dco.settling_time(time, tank, 2e-9, 14e-9, 3.21e9, 40e3, 1e-9)


def test_settling_time_with_garbled_input_fails():
    time, tank = settling_tank(20e6)
    with pytest.raises(MeasureError):
        dco.settling_time(time, tank, 2e-9, 14e-9, float("nan"), 40e3, 1e-9)
    with pytest.raises(MeasureError):
        dco.settling_time(time, tank, 13.5e-9, 14e-9, 3.2e9, 40e3, 1e-9)
    tank[time > 8e-9] = np.nan
    with pytest.raises(MeasureError):
        dco.settling_time(time, tank, 2e-9, 14e-9, 3.2e9, 40e3, 1e-9)


# OVERLAP

def test_overlap_of_even_bands():
    overlaps = dco.band_overlaps(linear_table())
    assert len(overlaps) == 15
    assert min(overlaps) == pytest.approx(60.0)
    assert max(overlaps) == pytest.approx(60.0)


@pytest.mark.parametrize("narrow", [0, 14])
def test_overlap_picks_the_narrow_pair_wherever_it_is(narrow):
    table = linear_table()
    for fine in (0, 64, 128, 192, 255):
        for band in range(narrow + 1, 16):
            table[(band, fine)] -= 30e6
    overlaps = dco.band_overlaps(table)
    assert min(overlaps) == pytest.approx(30.0)
    assert overlaps.index(min(overlaps)) == narrow


def test_overlap_of_a_gap_is_negative():
    table = linear_table(band_step=120e6)
    assert min(dco.band_overlaps(table)) == pytest.approx(-20.0)


def test_overlap_with_a_missing_band_fails():
    table = linear_table()
    del table[(9, 255)]
    with pytest.raises(MeasureError):
        dco.band_overlaps(table)


def test_overlap_with_a_garbled_value_fails():
    table = linear_table()
    table[(4, 0)] = float("nan")
    with pytest.raises(MeasureError):
        dco.band_overlaps(table)


def test_overlap_with_fine_code_raising_frequency_fails():
    table = linear_table()
    table[(6, 0)], table[(6, 255)] = table[(6, 255)], table[(6, 0)]
    with pytest.raises(MeasureError):
        dco.band_overlaps(table)


# FINE STEP

def test_fine_step_is_positive_and_per_lsb():
    assert dco.fine_step(linear_table(fine_range=102e6), 7) == pytest.approx(0.4e6)


def test_fine_step_needs_two_codes():
    with pytest.raises(MeasureError):
        dco.fine_step({(7, 0): 3.2e9}, 7)


# ANALYSIS OF A WAVEFORM FILE

def write_waveform(path, frequencies, settle, window, swing=0.7):
    slot = settle + window
    stop = dco.START + slot * len(frequencies)
    time = np.arange(0.0, stop, dco.MAX_STEP)
    phase = np.zeros_like(time)
    schedule = np.clip(((time - dco.START) // slot).astype(int), 0, len(frequencies) - 1)
    steps = np.diff(time, prepend=0.0)
    phase = 2 * np.pi * np.cumsum(np.array(frequencies)[schedule] * steps)
    tank = swing * np.sin(phase)
    supply = np.full_like(time, 5e-3)
    core = np.full_like(time, 3e-3)
    headroom = np.full_like(time, 0.3)
    np.savetxt(path, np.column_stack([time, tank, time, supply, time, core, time, headroom]))


def test_analyse_reads_each_window(tmp_path):
    path = tmp_path / "wave.txt"
    frequencies = [3.5e9, 2.9e9, 3.2e9]
    write_waveform(path, frequencies, 2e-9, 3e-9)
    results = dco.analyse(str(path), [(0, 0), (15, 255), (7, 128)], 2e-9, 3e-9)
    for row, frequency in zip(results, frequencies):
        assert row["f_hz"] == pytest.approx(frequency, rel=1e-5)
        assert row["swing_vpp"] == pytest.approx(1.4, abs=0.01)
        assert row["core_a"] == pytest.approx(3e-3)


def test_analyse_of_a_dead_oscillator_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_waveform(path, [3.2e9, 3.2e9], 2e-9, 3e-9, swing=0.05)
    with pytest.raises(MeasureError):
        dco.analyse(str(path), [(0, 0), (0, 255)], 2e-9, 3e-9)


def test_analyse_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        dco.analyse(str(tmp_path / "none.txt"), [(0, 0)], 2e-9, 3e-9)
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 2\n3 4\n")
    with pytest.raises(MeasureError):
        dco.analyse(str(path), [(0, 0)], 2e-9, 3e-9)


# SETTLED SWEEP

def settling_waveform(path, settings, table, settle, window, slow=None, step=4e6, tau=1e-9):
    slot = settle + window
    time = np.arange(0.0, dco.START + slot * len(settings), dco.MAX_STEP)
    index = np.clip(((time - dco.START) // slot).astype(int), 0, len(settings) - 1)
    frequency = np.array([table[setting] for setting in settings])[index]
    if slow is not None:
        change = dco.START + settings.index(slow) * slot
        inside = (time >= change) & (index == settings.index(slow))
        frequency[inside] += step * np.exp(-(time[inside] - change) / tau)
    tank = 0.7 * np.sin(2 * np.pi * np.cumsum(frequency) * dco.MAX_STEP)
    ones = np.ones_like(time)
    np.savetxt(path, np.column_stack([time, tank, time, 5e-3 * ones, time, 3e-3 * ones, time, 0.3 * ones]))


def test_small_steps_hold_every_bench_setting_once():
    settings = dco_settling.small_steps()
    assert sorted(settings) == sorted(dco.bench_settings())
    for before, after in zip(settings, settings[1:]):
        if before[0] == after[0]:
            assert abs(after[1] - before[1]) <= 64
        elif after != (8, 0):
            assert abs(after[0] - before[0]) == 1 and after[1] == before[1]


def test_settled_sweep_reads_final_frequency_and_wait(tmp_path):
    settings = dco_settling.small_steps()
    table = linear_table(fine_range=93e6)
    path = tmp_path / "long.txt"
    settling_waveform(path, settings, table, 6e-9, 1.5e-9, slow=(9, 0))
    final, drift, waits, lsb = dco_settling.settled(str(path), settings, 6e-9, 1.5e-9)
    assert lsb == pytest.approx(93e6 / 255, rel=1e-3)
    for setting in settings:
        assert final[setting] == pytest.approx(table[setting], abs=0.02 * lsb)
    assert drift[(9, 0)] > 0.01 * lsb
    assert abs(drift[(10, 0)]) < 0.01 * lsb
    assert waits[(9, 0)] == pytest.approx(expected_wait(4e6, 1e-9, 1e-9, 0.1 * lsb), abs=0.35e-9)
    assert waits[(10, 0)] < 0.35e-9


def test_settled_sweep_shows_a_slow_setting_in_its_drift(tmp_path):
    settings = dco_settling.small_steps()
    path = tmp_path / "long.txt"
    settling_waveform(path, settings, linear_table(fine_range=93e6), 6e-9, 1.5e-9, slow=(9, 0), tau=4e-9)
    _, drift, _, lsb = dco_settling.settled(str(path), settings, 6e-9, 1.5e-9)
    assert drift[(9, 0)] == pytest.approx(4e6 * (np.exp(-5.25 / 4) - np.exp(-6.75 / 4)), rel=0.2)
    assert drift[(9, 0)] > dco_settling.TOLERANCE_LSB * lsb


def test_settled_sweep_of_a_missing_or_short_file_fails(tmp_path):
    settings = dco_settling.small_steps()
    with pytest.raises(MeasureError):
        dco_settling.settled(str(tmp_path / "none.txt"), settings)
    path = tmp_path / "short.txt"
    settling_waveform(path, settings[:20], linear_table(fine_range=93e6), 6e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        dco_settling.settled(str(path), settings, 6e-9, 1.5e-9)


# NGSPICE

def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nx1 a 0 no_such_cell\nr1 a 0 1k\n.tran 1n 2n\n.end\n")
    with pytest.raises(MeasureError):
        spice.run_ngspice(str(deck), str(tmp_path / "bad.log"))


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("deck\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError):
        spice.run_ngspice(str(deck), str(tmp_path / "deck.log"))
