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


def kit_cell_devices(name, by_input=None):
    """Device counts of a kit cell by model, width and length, and by whether by_input is the gate."""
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
        if by_input is not None:
            key = (words[2] == by_input, *key)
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


def test_clock_buffer_holds_every_device_of_the_kit_cell(tmp_path):
    deck = tmp_path / "deck.sp"
    dco.write_deck(str(deck), [(7, 128)], "header.spice", "cells.spice", 2e-9, 3e-9, "data.txt")
    lines = deck.read_text().splitlines()
    body = lines[lines.index(".subckt sd_clock_buffer in vdd vss") + 1:lines.index(".ends sd_clock_buffer")]
    merged = {}
    for line in body:
        words = line.split()
        sizes = dict(word.split("=") for word in words[6:])
        key = (words[2] == "in", words[5], float(sizes["w"]), float(sizes["l"]))
        merged[key] = merged.get(key, 0) + int(sizes["m"])
    assert merged == kit_cell_devices("sky130_fd_sc_hd__clkbuf_8", by_input="A")
    assert "xsd_clock ck_sd vdd 0 sd_clock_buffer" in lines and "cwire_ck_sd ck_sd 0 30f" in lines
    assert any(line.startswith("xsynth outp outn fb fbb ck_sd ser_clk ") for line in lines)


# DITHER STUDY

def test_dither_study_follows_band_seven_code_128_in_steps_of_one_code():
    settings = dco.sweep_settings()
    place = settings.index((7, 128))
    study = settings[place + 1:place + 1 + len(dco.DITHER_STUDY)]
    assert study == dco.DITHER_STUDY
    assert {fine for _, fine in study} == {127, 128, 129, (128, 129), (127, 128)}
    middles = [128] + [sum(fine) / 2 if dco.dithered(fine) else fine for _, fine in study]
    assert all(abs(after - before) <= 1 for before, after in zip(middles, middles[1:]))
    assert settings[:place + 1] + settings[place + 1 + len(study):] == dco.bench_settings()


def test_code_sources_toggle_a_dither_every_half_period(tmp_path):
    settings = [(7, 64), (7, (127, 128)), (7, 0)]
    deck = tmp_path / "deck.sp"
    settle, window = 3.5e-9, 2e-9
    dco.write_deck(str(deck), settings, "header.spice", "cells.spice", settle, window, "data.txt")
    text = deck.read_text()
    start, stop = dco.dither_window(1, settle, window)
    quarter = dco.DITHER_PERIOD / 4

    def level(pin, moment):
        points = re.search(rf"^vcode_{pin} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
        times = [float(value) for value in points[0::2]]
        return points[1::2][max(k for k, at in enumerate(times) if at <= moment)]

    for moment, code in ((start + quarter / 2, 127), (start + 2 * quarter, 128), (stop - quarter / 2, 127),
                         (start - 2 * quarter, 128), (start - 3.5 * quarter, 127)):
        for pin in ("fine_t6", "fine_t7", "fine_b0", "fine_b3"):
            expected = "{vdd}" if dco.code_levels(7, code)[pin] else "0"
            assert level(pin, moment) == expected, (pin, moment)
    assert stop == pytest.approx(dco.START + 2 * (settle + window) - dco.DITHER_GUARD)
    assert stop - start == pytest.approx(dco.DITHER_PERIOD)
    assert level("fine_t7", dco.START + 2 * (settle + window) + 0.5e-9) == "0"
    assert level("fine_b0", dco.START + settle + window - 0.5e-9) == "0"


def test_a_dither_of_other_than_two_codes_fails(tmp_path):
    with pytest.raises(MeasureError):
        dco.write_deck(str(tmp_path / "deck.sp"), [(7, (127, 128, 129))], "header.spice", "cells.spice",
                       3.5e-9, 2e-9, "data.txt")


def alternating_tank(first, second, toggle, stop=12e-9, step=dco.MAX_STEP, share=0.5):
    """A tank that runs at second for share of each dither period from toggle on, else at first."""
    time = np.arange(0.0, stop, step)
    phase = np.mod((time - toggle) / dco.DITHER_PERIOD, 1.0)
    frequency = np.where(phase < share, second, first)
    return time, 0.7 * np.sin(2 * np.pi * np.cumsum(frequency) * step + 0.3)


def test_mean_frequency_of_a_sampled_sine():
    time, signal = sampled_sine(3.2e9, 6e-9)
    assert dco.mean_frequency(time, signal, 2e-9, 4.5e-9) == pytest.approx(3.2e9, rel=1e-6)


@pytest.mark.parametrize("start", [2.0e-9, 2.3e-9, 3.1e-9])
def test_mean_frequency_of_a_dithered_tank_is_the_mean(start):
    lsb = 0.37e6
    time, tank = alternating_tank(3.2e9, 3.2e9 - lsb, start + dco.DITHER_PERIOD / 4)
    mean = dco.mean_frequency(time, tank, start, start + dco.DITHER_WINDOW)
    assert mean == pytest.approx(3.2e9 - lsb / 2, abs=0.01 * lsb)


@pytest.mark.parametrize("share", [0.25, 0.75])
def test_mean_frequency_follows_the_share_of_each_code(share):
    lsb = 0.37e6
    start = 2.2e-9
    time, tank = alternating_tank(3.2e9, 3.2e9 - lsb, start + dco.DITHER_PERIOD / 4, share=share)
    mean = dco.mean_frequency(time, tank, start, start + dco.DITHER_WINDOW)
    assert mean == pytest.approx(3.2e9 - share * lsb, abs=0.01 * lsb)


def test_mean_frequency_of_a_part_period_is_biased():
    lsb = 0.37e6
    start = 2.2e-9
    time, tank = alternating_tank(3.2e9, 3.2e9 - lsb, start + dco.DITHER_PERIOD / 4)
    mean = dco.mean_frequency(time, tank, start, start + 0.75 * dco.DITHER_WINDOW)
    assert abs(mean - (3.2e9 - lsb / 2)) > 0.1 * lsb


def test_mean_frequency_past_the_waveform_or_of_a_stopped_tank_fails():
    time, tank = alternating_tank(3.2e9, 3.2e9 - 0.37e6, 0.3e-9)
    with pytest.raises(MeasureError):
        dco.mean_frequency(time, tank, 10e-9, 10e-9 + dco.DITHER_WINDOW)
    with pytest.raises(MeasureError):
        dco.mean_frequency(time, tank, 4e-9, 3e-9)
    with pytest.raises(MeasureError):
        dco.mean_frequency(time, 0.1 + 0 * tank, 2e-9, 2e-9 + dco.DITHER_WINDOW)


def dither_rows(error_high=0.0, error_low=0.0, lsb=0.37e6):
    top = 3.2e9
    values = {127: top, 128: top - lsb, 129: top - 2.2 * lsb}
    return [dict(band=7, fine=129, mean_hz=values[129]),
            dict(band=7, fine=(128, 129), mean_hz=(values[128] + values[129]) / 2 + error_high * 1.2 * lsb),
            dict(band=7, fine=128, mean_hz=values[128]),
            dict(band=7, fine=(127, 128), mean_hz=(values[127] + values[128]) / 2 + error_low * lsb),
            dict(band=7, fine=127, mean_hz=values[127]),
            dict(band=0, fine=0, mean_hz=None)]


def test_dither_error_in_lsb_of_each_pair():
    assert dco.dither_error(dither_rows()) == pytest.approx(0.0, abs=1e-9)
    assert dco.dither_error(dither_rows(error_high=0.3)) == pytest.approx(0.3)
    assert dco.dither_error(dither_rows(error_low=-0.05)) == pytest.approx(0.05)


@pytest.mark.parametrize("high, low", [(0.08, -0.2), (0.2, -0.08)])
def test_dither_error_takes_the_worse_pair_in_either_place(high, low):
    assert dco.dither_error(dither_rows(error_high=high, error_low=low)) == pytest.approx(0.2)


def test_dither_error_takes_the_last_reading_of_a_static_code():
    rows = dither_rows(error_high=0.1)
    rows.insert(0, dict(band=7, fine=128, mean_hz=3.3e9))
    assert dco.dither_error(rows) == pytest.approx(0.1)


def test_dither_error_without_a_setting_fails():
    with pytest.raises(MeasureError):
        dco.dither_error([row for row in dither_rows() if row["fine"] != 129])
    with pytest.raises(MeasureError):
        dco.dither_error([row for row in dither_rows() if not dco.dithered(row["fine"])])
    with pytest.raises(MeasureError):
        dco.dither_error([])


def test_dither_error_of_garbled_readings_fails():
    rows = dither_rows()
    rows[3]["mean_hz"] = float("nan")
    with pytest.raises(MeasureError):
        dco.dither_error(rows)
    rows = dither_rows()
    rows[0]["mean_hz"], rows[4]["mean_hz"] = rows[4]["mean_hz"], rows[0]["mean_hz"]
    with pytest.raises(MeasureError):
        dco.dither_error(rows)
    rows = dither_rows()
    rows[2]["mean_hz"] = -1.0
    with pytest.raises(MeasureError):
        dco.dither_error(rows)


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


def test_analyse_reads_a_dither_on_its_own_window(tmp_path):
    settle, window = 3.5e-9, 2e-9
    slot = settle + window
    settings = [(7, 0), (7, 127), (7, (127, 128)), (7, 128), (7, 0)]
    lsb = 0.37e6
    values = {0: 3.25e9, 127: 3.2e9, 128: 3.2e9 - lsb}
    time = np.arange(0.0, dco.START + slot * len(settings), dco.MAX_STEP)
    index = np.clip(((time - dco.START) // slot).astype(int), 0, len(settings) - 1)
    toggle = dco.dither_window(2, settle, window)[0] + dco.DITHER_PERIOD / 4
    phase = np.mod((time - toggle) / dco.DITHER_PERIOD, 1.0)
    frequency = np.array([values[0], values[127], 0.0, values[128], values[0]])[index]
    inside = index == 2
    frequency[inside] = np.where(phase[inside] < 0.5, values[128], values[127])
    tank = 0.7 * np.sin(2 * np.pi * np.cumsum(frequency) * dco.MAX_STEP)
    ones = np.ones_like(time)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, tank, time, 5e-3 * ones, time, 3e-3 * ones, time, 0.3 * ones]))
    results = dco.analyse(str(path), settings, settle, window)
    assert results[0]["mean_hz"] is None
    assert results[1]["mean_hz"] == pytest.approx(values[127], abs=0.01 * lsb)
    assert results[2]["f_hz"] == results[2]["mean_hz"]
    assert results[2]["mean_hz"] == pytest.approx(values[127] - lsb / 2, abs=0.02 * lsb)
    assert dco.dither_error(results) < 0.02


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
