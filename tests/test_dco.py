import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dco  # noqa: E402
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
