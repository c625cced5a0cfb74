import json
import math
import os
import random
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import noise  # noqa: E402
import noise_budget  # noqa: E402
import plot_noise  # noqa: E402
from measure import MeasureError  # noqa: E402



# ISF OF A KNOWN TANK

INDUCTANCE = 1e-9
LOSS = 0.5
CAPACITANCE = 2.5e-12
AMPLITUDE = 0.7


def van_der_pol_tank():
    """Lossy LC tank with a cubic negative conductance: nearly sinusoidal, ISF cos(x) with zero mean."""
    loss_conductance = LOSS / (2 * math.pi * 3.18e9 * INDUCTANCE) ** 2
    linear = 2 * loss_conductance
    cubic = 4 * (linear - loss_conductance) / (3 * AMPLITUDE ** 2)
    swing = "v(outp,outn)"
    return [
        f"lcoil outp middle {INDUCTANCE:g}",
        f"rloss middle outn {LOSS:g}",
        f"ctank outp outn {CAPACITANCE:g}",
        f"bnegative outp outn i=-{linear:.6g}*{swing}+{cubic:.6g}*{swing}*{swing}*{swing}",
        "rcommon_p outp 0 1meg",
        "rcommon_n outn 0 1meg",
    ]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed for the kick run")
def test_kicks_on_a_linear_tank_give_a_cosine_isf_with_zero_mean(tmp_path):
    frequency = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
    start = noise.start_lines(AMPLITUDE, 0.0, frequency, INDUCTANCE, LOSS)
    charge = noise.KICK_FRACTION * AMPLITUDE * CAPACITANCE
    time, waves, kicks, width = noise.kick_run(str(tmp_path), van_der_pol_tank(), start, frequency, charge)
    tank = waves["outp"] - waves["outn"]
    settled = (time > kicks[0][0] - 4 / frequency) & (time < kicks[0][0] - width)
    amplitude = 0.5 * np.ptp(tank[settled])
    assert amplitude == pytest.approx(AMPLITUDE, rel=0.02)
    isf = noise.isf_from_run(time, tank, kicks, charge, amplitude * CAPACITANCE, width)

    # phase 0 is the rising zero crossing, where added charge advances the phase most
    coefficients = isf["coefficients"]
    assert abs(isf["isf_mean"]) < 0.01
    assert coefficients[1] == pytest.approx(1.0, abs=0.03)
    assert abs(coefficients[2]) < 0.05
    assert np.all(np.abs(coefficients[3:]) < 0.03)
    assert isf["isf_rms"] == pytest.approx(1 / math.sqrt(2), rel=0.03)
    assert np.allclose(isf["isf"], np.cos(isf["phases"]), atol=0.06)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError):
        noise.run_deck(str(tmp_path), "empty", ["empty deck", ".end"])


# KICK FIT

def synthetic_crossings(period, kicks, shifts, cycles):
    times, rising = [], []
    for index in range(2 * cycles):
        moment = 0.3e-9 + index * period / 2 + (2e-13 if index % 2 else 0.0)
        moment += sum(shift for (kick, _), shift in zip(kicks, shifts) if moment > kick)
        times.append(moment)
        rising.append(index % 2 == 0)
    return np.array(times), np.array(rising)


def test_kick_fit_recovers_unequal_steps_of_both_signs():
    period = 312.5e-12
    kicks = noise.kick_schedule(10 * period, period, phases=4)
    shifts = [0.25e-12, -0.11e-12, 0.05e-12, 0.2e-12, -0.3e-12, 0.01e-12, 0.0, -0.07e-12]
    times, rising = synthetic_crossings(period, kicks, shifts, 40)
    fitted, residual = noise.kick_shifts(times, rising, kicks, 5e-12)
    assert np.allclose(fitted, shifts, atol=1e-16)
    assert residual < 1e-16


def test_kick_fit_fails_without_crossings_after_the_last_kick():
    period = 312.5e-12
    kicks = noise.kick_schedule(10 * period, period, phases=4)
    times, rising = synthetic_crossings(period, kicks, [0.1e-12] * 8, int(kicks[-1][0] / period) + 1)
    with pytest.raises(MeasureError):
        noise.kick_shifts(times, rising, kicks, 5e-12)


def test_kicks_pair_on_one_phase():
    period = 312.5e-12
    kicks = noise.kick_schedule(1e-9, period)
    assert len(kicks) == 2 * noise.PHASES
    for plus, minus in zip(kicks[0::2], kicks[1::2]):
        assert plus[1] == 1 and minus[1] == -1
        cycles = (minus[0] - plus[0]) / period
        assert cycles == pytest.approx(round(cycles), abs=1e-9)


# NOISE SPECTRA

FREQUENCIES = (1e6, 3.2e9)
RAW_NAMES = [
    "inoise_spectrum",
    "onoise.m.xdco.xmn1.msky130_fd_pr__nfet_01v8",
    "onoise.m.xdco.xmn1.msky130_fd_pr__nfet_01v8.1overf",
    "onoise.m.xdco.xmn1.msky130_fd_pr__nfet_01v8.id",
    "onoise.m.xdco.xmtail.msky130_fd_pr__pfet_01v8_lvt",
    "onoise.m.xdco.xmtail.msky130_fd_pr__pfet_01v8_lvt.1overf",
    "onoise_r.xcoil.rloss",
    "onoise_r.xcoil.rloss_1overf",
    "onoise_r.xcoil.rloss_thermal",
    "onoise.m.xdco.xmswitch0.msky130_fd_pr__nfet_01v8",
    "onoise_spectrum",
]
# Densities in V/rtHz of the first bias point at 1 MHz and at the carrier; the second point has
# twice each. The total is the root sum of squares of the device totals.
RAW_FIRST_POINT = [
    [1e-9, 3e-12, 2e-12, math.sqrt(5) * 1e-12, 2e-12, 1e-12, 4e-12, 0.0, 4e-12, 1e-12, math.sqrt(30) * 1e-12],
    [1e-9, 1.5e-12, 0.0, 1.5e-12, 1e-12, 0.0, 2e-12, 0.0, 2e-12, 0.5e-12, math.sqrt(7.5) * 1e-12],
]


def raw_text(scale):
    """An ngspice ASCII raw file of a .noise run at FREQUENCIES, in the form that the noise bench reads."""
    lines = ["Title: dco noise currents at the bias points of one cycle",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(RAW_NAMES) + 1}", f"No. Points: {len(FREQUENCIES)}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(RAW_NAMES, start=1)]
    lines.append("Values:")
    for point, (frequency, values) in enumerate(zip(FREQUENCIES, RAW_FIRST_POINT)):
        lines.append(f" {point}\t{frequency:.15e}")
        for index, value in enumerate(values):
            lines.append(f"\t{(value if index == 0 else scale * value):.15e}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def raw_cases(tmp_path):
    paths = []
    for index in range(2):
        path = tmp_path / f"noise_tank_point{index}.raw"
        path.write_text(raw_text(1 + index))
        paths.append(str(path))
    return paths


def garbled_copy(tmp_path, raw_cases, index, old, new):
    paths = []
    for number, path in enumerate(raw_cases):
        with open(path) as handle:
            text = handle.read()
        if number == index:
            assert old in text
            text = text.replace(old, new, 1)
        copy = tmp_path / ("garbled_" + os.path.basename(path))
        copy.write_text(text)
        paths.append(str(copy))
    return paths


def test_noise_spectra_add_devices_by_group(raw_cases):
    total, flicker = noise.parse_noise(raw_cases, FREQUENCIES)
    assert total["core"][0, 0] == pytest.approx(9e-24)
    assert total["core"][1, 0] == pytest.approx(36e-24)
    assert total["core"][0, 1] == pytest.approx(2.25e-24)
    assert total["coil"][1, 1] == pytest.approx(16e-24)
    assert total["tail"][0, 0] == pytest.approx(4e-24)
    assert total["switches"][1, 0] == pytest.approx(4e-24)
    assert flicker["core"][0, 0] == pytest.approx(4e-24)
    assert flicker["tail"][1, 0] == pytest.approx(4e-24)
    assert flicker["coil"][0, 0] == 0
    assert np.all(total["varactors"] == 0)


def test_missing_noise_file_fails(tmp_path, raw_cases):
    with pytest.raises(MeasureError):
        noise.parse_noise([raw_cases[0], str(tmp_path / "missing.raw")], FREQUENCIES)


def test_noise_that_does_not_add_up_fails(tmp_path, raw_cases):
    paths = garbled_copy(tmp_path, raw_cases, 1, "\t8.000000000000000e-12\n\t0.0", "\t8.000000000000000e-13\n\t0.0")
    with pytest.raises(MeasureError):
        noise.parse_noise(paths, FREQUENCIES)


def test_noise_with_a_garbled_value_fails(tmp_path, raw_cases):
    paths = garbled_copy(tmp_path, raw_cases, 0, "\t2.000000000000000e-12\n", "\tnan\n")
    with pytest.raises(MeasureError):
        noise.parse_noise(paths, FREQUENCIES)


def test_truncated_noise_file_fails(tmp_path, raw_cases):
    text = raw_text(2)
    paths = garbled_copy(tmp_path, raw_cases, 1, text[text.index(" 1\t3.2"):], "")
    with pytest.raises(MeasureError):
        noise.parse_noise(paths, FREQUENCIES)


def test_noise_at_other_frequencies_fails(raw_cases):
    with pytest.raises(MeasureError):
        noise.parse_noise(raw_cases, (1e6, 3.0e9))


def test_groups_of_device_names():
    assert noise.device_group("onoise.m.xsynth.xdco.xmp2.msky130_fd_pr__pfet_01v8_lvt") == "core"
    assert noise.device_group("onoise.m.xsynth.xdco.xmtailseg3.msky130_fd_pr__pfet_01v8_lvt") == "tail"
    assert noise.device_group("onoise.m.xbias.xn1.msky130_fd_pr__nfet_01v8") == "tail"
    assert noise.device_group("onoise_r.xsynth.xcoil.rloss") == "coil"
    assert noise.device_group("onoise.m.xsynth.xdco.xmfinent3.msky130_fd_pr__nfet_01v8") == "varactors"
    assert noise.device_group("onoise.m.xsynth.xdco.xmswitch2.msky130_fd_pr__nfet_01v8") == "switches"
    assert noise.device_group("onoise.m.xdco.xmn1.msky130_fd_pr__nfet_01v8") == "core"
    assert noise.device_group("onoise_rcode_fine_b2") == "switches"
    with pytest.raises(MeasureError):
        noise.device_group("onoise.m.xsynth.xobuf.xinv1.msky130_fd_pr__nfet_01v8")


# RECEIVER FIGURES

def test_receiver_figures_are_read():
    text = "jitter_fs = 191.6\njitter_fall_fs = 181.4\nslope_v_per_ns = 9.5\ndelay_ps = 613.6\n"
    assert noise.receiver_figures(text)["jitter_fs"] == pytest.approx(191.6)


def test_receiver_failed_measure_fails():
    with pytest.raises(MeasureError):
        noise.receiver_figures("error: an edge of the receiver was not measured\njitter_fs = -1\n")
    with pytest.raises(MeasureError):
        noise.receiver_figures("slope_v_per_ns = 9.5\ndelay_ps = 613.6\n")


# DETECTOR FLIP

@pytest.mark.parametrize("offset", [-2.3e-12, 1.7e-12])
def test_detector_flip_brackets_the_offset_in_any_order(offset):
    leads = np.arange(-8e-12, 8.01e-12, 1e-12) + 0.25e-12
    rows = [(lead, bool(lead > offset)) for lead in leads]
    shuffled = list(rows)
    random.Random(3).shuffle(shuffled)
    for order in (rows, rows[::-1], shuffled):
        low, high = noise.detector_flip(order)
        assert low < offset < high
        assert high - low == pytest.approx(1e-12)


def test_detector_with_a_stray_decision_fails():
    leads = np.arange(-8e-12, 8.01e-12, 1e-12)
    rows = [(lead, bool(lead > 0.4e-12)) for lead in leads]
    rows[3] = (rows[3][0], True)
    with pytest.raises(MeasureError):
        noise.detector_flip(rows)


def test_detector_with_its_sign_swapped_fails():
    leads = np.arange(-8e-12, 8.01e-12, 1e-12)
    with pytest.raises(MeasureError):
        noise.detector_flip([(lead, bool(lead < 0.4e-12)) for lead in leads])


def test_detector_that_never_flips_fails():
    leads = np.arange(-8e-12, 8.01e-12, 1e-12)
    with pytest.raises(MeasureError):
        noise.detector_flip([(lead, True) for lead in leads])


def test_detector_decisions_read_leads_at_the_pins():
    period = noise.DETECTOR_PERIOD
    time = np.arange(0, 3 * period, 1e-12)
    clock = np.where(((time % period) > 1e-9) & ((time % period) < 6e-9), 1.8, 0.0)
    data = np.where((((time + 3e-12) % period) > 1e-9) & (((time + 3e-12) % period) < 6e-9), 1.8, 0.0)
    early = np.where(time > period + 1.5e-9, 1.8, 0.0)
    waves = {"ref": clock, "d": data, "early": early}
    rows = noise.detector_decisions(time, waves, 1.8, [1e-9 + period, 1e-9 + 2 * period])
    assert rows[0][0] == pytest.approx(3e-12, abs=1e-13)
    assert rows[0][1] and rows[1][1]
    rows = noise.detector_decisions(time, waves, 1.8, [1e-9])
    assert not rows[0][1]
    with pytest.raises(MeasureError):
        noise.detector_decisions(time, waves, 1.8, [1e-9 + period / 2])


def test_detector_decision_still_moving_at_refs_fall_is_undecided():
    period = noise.DETECTOR_PERIOD
    time = np.arange(0, 2 * period, 1e-12)
    clock = np.where(((time % period) > 1e-9) & ((time % period) < 6e-9), 1.8, 0.0)
    early = np.clip((time - period - 5.5e-9) / 1e-9, 0, 1) * 1.8
    rows = noise.detector_decisions(time, {"ref": clock, "d": clock, "early": early}, 1.8, [1e-9, 1e-9 + period])
    assert rows[0][1] is False
    assert rows[1][1] is None


def test_detector_flip_leaves_undecided_cycles_out():
    leads = np.arange(-4e-12, 4.01e-12, 1e-12)
    rows = [(lead, None if abs(lead) < 0.1e-12 else bool(lead > 0)) for lead in leads]
    assert noise.detector_flip(rows) == (pytest.approx(-1e-12), pytest.approx(1e-12))
    assert noise.undecided_span(rows) == pytest.approx(noise.FINE_SPACING)
    assert noise.undecided_span([(1e-12, True)]) == 0
    with pytest.raises(MeasureError):
        noise.detector_flip([(lead, None) for lead in leads])


def test_detector_decisions_with_data_lagging_have_negative_lead():
    period = noise.DETECTOR_PERIOD
    time = np.arange(0, 2 * period, 1e-12)
    clock = np.where(((time % period) > 1e-9) & ((time % period) < 6e-9), 1.8, 0.0)
    data = np.where((((time - 2e-12) % period) > 1e-9) & (((time - 2e-12) % period) < 6e-9), 1.8, 0.0)
    rows = noise.detector_decisions(time, {"ref": clock, "d": data, "early": np.zeros_like(time)}, 1.8,
                                    [1e-9 + period])
    assert rows[0][0] == pytest.approx(-2e-12, abs=1e-13)


# COIL AND NUMBERS

def test_coil_values_from_a_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt dco a b\n.ends dco\n.subckt coil p n vss\nlcoil p mid 1n\nrloss mid n 2.01\n"
                    "cpar_p p vss 12f\n.ends coil\n")
    assert noise.coil_values(str(path)) == (pytest.approx(1e-9), pytest.approx(2.01))
    path.write_text(".subckt coil p n vss\ncpar_p p vss 12f\n.ends coil\n")
    with pytest.raises(MeasureError):
        noise.coil_values(str(path))


def test_spice_numbers():
    assert noise.spice_number("12f") == pytest.approx(12e-15)
    assert noise.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert noise.spice_number("1n") == pytest.approx(1e-9)
    with pytest.raises(MeasureError):
        noise.spice_number("abc")


# PHASE NOISE FROM THE TERMS

def test_white_jitter_of_a_known_level():
    level = 10 ** (-115 / 10)
    terms = {"core": dict(white=2 * level * 1e12, flicker=0.0)}
    expected = math.sqrt(level * 1e12 * 10e-9) / 3.2e9
    assert noise.white_jitter(terms, 3.2e9) == pytest.approx(expected, rel=1e-9)
    assert noise.ssb_dbc(terms["core"], 1e6) == pytest.approx(-115)


def test_cyclostationary_noise_through_a_cosine_isf():
    phases = 2 * np.pi * np.arange(16) / 16
    coefficients = np.array([0.1, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    flat = np.full((16, 2), 4e-24)
    modulated = np.column_stack([np.full(16, 4e-24), 8e-24 * np.cos(phases) ** 2])
    pink = np.column_stack([np.full(16, 1e-24), np.zeros(16)])
    terms = noise.phase_noise_terms(coefficients, phases, {"a": flat, "b": modulated, "coil": flat},
                                    {"a": pink, "b": pink, "coil": np.zeros((16, 2))}, 1e-12)
    scale = 1 / (1e-24 * (2 * np.pi) ** 2)
    assert terms["coil"]["white"] == pytest.approx(0.5 * 4e-24 * scale)
    assert terms["a"]["white"] == pytest.approx((0.5 * 4e-24 + 0.01 * 3e-24) * scale)
    assert terms["b"]["white"] == pytest.approx((0.375 * 8e-24 + 0.01 * 3e-24) * scale)
    assert terms["a"]["flicker"] == pytest.approx(0.01 * 1e-24 * 1e6 * scale)


# BUDGET

LOOP = dict(f_ref_hz=100e6, beta_lsb=1 / 25, alpha_lsb=1 / 25 / 256, lsb_time_s=1.25e-12, sigma_s=0.5e-12,
            delay_cycles=2)


def blocks(**changes):
    values = dict(f0_hz=3.2e9, dco_sources={"core": -120.0, "tail": -125.0}, dco_flicker_corner_hz=1e5,
                  rx_jitter_s=250e-15, detector_noise_s=100e-15, divider_jitter_s=50e-15)
    values.update(changes)
    return values


def test_flat_phase_noise_integrates_exactly():
    frequency = np.geomspace(1e4, 5e7, 50)
    level = np.full(frequency.size, -130.0)
    expected = math.sqrt(2 * 1e-13 * (5e7 - 1e4)) / (2 * math.pi * 3.2e9)
    assert noise_budget.jitter_from_phase_noise(frequency, level, 3.2e9) == pytest.approx(expected, rel=1e-12)


def test_spectrum_with_a_bad_value_fails():
    with pytest.raises(MeasureError):
        noise_budget.integrate([1e4, 1e5], [1e-30, float("nan")])
    with pytest.raises(MeasureError):
        noise_budget.integrate([1e5, 1e4], [1e-30, 1e-30])


def test_loop_transfer_matches_the_closed_form():
    frequency = np.array([1e4, 3e5, 2e6, 2e7])
    gain = math.sqrt(2 / math.pi) / LOOP["sigma_s"] * LOOP["lsb_time_s"]
    z = np.exp(2j * np.pi * frequency / LOOP["f_ref_hz"])
    expected = gain * (LOOP["beta_lsb"] + LOOP["alpha_lsb"] * z / (z - 1)) * z ** -2 * z / (z - 1)
    assert np.allclose(noise_budget.open_loop(frequency, LOOP), expected, rtol=1e-12)
    high, low = noise_budget.transfers(frequency, LOOP)
    assert np.allclose(high + low, 1.0)
    assert abs(low[0]) == pytest.approx(1.0, abs=0.01)


def test_first_order_loop_bandwidth():
    loop = dict(LOOP, alpha_lsb=0.0, beta_lsb=0.02 / (math.sqrt(2 / math.pi) / LOOP["sigma_s"] * LOOP["lsb_time_s"]))
    assert noise_budget.bandwidth(loop) == pytest.approx(0.02 * 100e6 / (2 * math.pi), rel=0.05)
    low_frequency = 1e4
    high, _ = noise_budget.transfers(np.array([low_frequency]), loop)
    assert abs(high[0]) == pytest.approx(2 * math.pi * low_frequency / 100e6 / 0.02, rel=0.01)


def test_reference_white_jitter_is_low_passed():
    quiet = blocks(dco_sources={"core": -200.0}, detector_noise_s=1e-18, divider_jitter_s=1e-18)
    result = noise_budget.integrated_jitter(quiet, LOOP)
    receiver = result["by_source"]["receiver"]
    wide = noise_budget.integrated_jitter(quiet, dict(LOOP, beta_lsb=4 * LOOP["beta_lsb"]))["by_source"]["receiver"]
    assert receiver < 250e-15 and wide > 1.5 * receiver
    high, low = noise_budget.transfers(np.geomspace(1e4, 5e7, 4000), LOOP)
    frequency = np.geomspace(1e4, 5e7, 4000)
    expected = math.sqrt(noise_budget.integrate(frequency, np.abs(low) ** 2 * 2 * (250e-15) ** 2 / 100e6))
    assert receiver == pytest.approx(expected, rel=1e-9)


def test_dco_levels_round_trip_and_largest_source_in_both_orders():
    values = blocks(dco_sources={"core": -118.0, "tail": -126.0}, dco_flicker_corners_hz={"core": 2e5, "tail": 0.0})
    levels = noise_budget.dco_phase_noise(values, np.array([1e6]))
    assert levels["core"][0] == pytest.approx(-118.0)
    assert levels["tail"][0] == pytest.approx(-126.0)
    first = noise_budget.integrated_jitter(values, LOOP)
    assert first["largest"] == "core"
    swapped = blocks(dco_sources={"core": -126.0, "tail": -118.0}, dco_flicker_corners_hz={"core": 0.0, "tail": 2e5})
    second = noise_budget.integrated_jitter(swapped, LOOP)
    assert second["largest"] == "tail"
    assert second["by_source"]["tail"] == pytest.approx(first["by_source"]["core"], rel=1e-9)
    assert noise_budget.largest_source({"a": 1.0, "b": 2.0}) == "b"
    assert noise_budget.largest_source({"b": 2.0, "a": 1.0}) == "b"


def test_total_is_the_root_sum_of_squares():
    result = noise_budget.integrated_jitter(blocks(), LOOP)
    assert result["total_s"] == pytest.approx(math.sqrt(sum(v ** 2 for v in result["by_source"].values())))
    assert set(result["by_source"]) == {"core", "tail", "receiver", "detector", "divider"}


def test_sigma_delta_rounding_reaches_the_output_from_both_stages():
    # A loop this slow leaves the rounding on the output up to Nyquist: the first stage's quarter
    # LSB shaped by 1 - z^-2, whose phase carries |1 + z^-1|^2, and the second stage's LSB at
    # four times the rate, each over root 12.
    slow = dict(LOOP, beta_lsb=1e-7, alpha_lsb=0.0)
    low, high = 1e4, 50e6
    result = noise_budget.integrated_jitter(blocks(), slow, f_low=low, f_high=high)
    rate = LOOP["f_ref_hz"]
    step = LOOP["lsb_time_s"] / 4
    shaped = 2 * (high - low) + rate / math.pi * (math.sin(2 * math.pi * high / rate) - math.sin(2 * math.pi * low / rate))
    expected = math.sqrt(step ** 2 / 12 * 2 / rate * shaped + 2 * step ** 2 / 12 / (4 * rate) * (high - low))
    assert result["quantization"]["sigma_delta"] == pytest.approx(expected, rel=0.01)
    assert result["quantization"]["decisions"] < 0.01 * expected
    coarse = noise_budget.integrated_jitter(blocks(), dict(slow, lsb_time_s=2 * LOOP["lsb_time_s"]), f_high=high)
    assert coarse["quantization"]["sigma_delta"] == pytest.approx(2 * expected, rel=0.01)


def test_sigma_delta_rounding_is_high_passed_and_decisions_low_passed():
    wider = dict(LOOP, beta_lsb=4 * LOOP["beta_lsb"])
    narrow = noise_budget.integrated_jitter(blocks(), LOOP, f_low=1e4, f_high=2e5)["quantization"]
    wide = noise_budget.integrated_jitter(blocks(), wider, f_low=1e4, f_high=2e5)["quantization"]
    assert wide["sigma_delta"] < 0.5 * narrow["sigma_delta"]
    narrow = noise_budget.integrated_jitter(blocks(), LOOP)["quantization"]
    wide = noise_budget.integrated_jitter(blocks(), wider)["quantization"]
    assert wide["decisions"] > 1.5 * narrow["decisions"]


def test_decision_noise_is_a_white_source_of_root_pi_over_2_less_1_sigma():
    # The decisions' own noise reaches the output as a receiver of that rms would.
    referred = LOOP["sigma_s"] * math.sqrt(math.pi / 2 - 1)
    quiet = blocks(rx_jitter_s=referred)
    result = noise_budget.integrated_jitter(quiet, LOOP)
    assert result["quantization"]["decisions"] == pytest.approx(result["by_source"]["receiver"], rel=1e-9)
    wider = dict(LOOP, sigma_s=2 * LOOP["sigma_s"])
    doubled = noise_budget.integrated_jitter(blocks(rx_jitter_s=2 * referred), wider)
    assert doubled["quantization"]["decisions"] == pytest.approx(doubled["by_source"]["receiver"], rel=1e-9)


def test_quantization_stays_out_of_the_device_total():
    result = noise_budget.integrated_jitter(blocks(), LOOP)
    assert set(result["quantization"]) == {"sigma_delta", "decisions"}
    assert "sigma_delta" not in result["by_source"] and "decisions" not in result["by_source"]
    squares = result["total_s"] ** 2 + sum(value ** 2 for value in result["quantization"].values())
    assert result["with_quantization_s"] == pytest.approx(math.sqrt(squares), rel=1e-12)
    assert result["with_quantization_s"] > result["total_s"]


@pytest.mark.parametrize("key", ["f0_hz", "rx_jitter_s", "detector_noise_s", "divider_jitter_s"])
def test_missing_block_figure_fails(key):
    values = blocks()
    del values[key]
    with pytest.raises(MeasureError):
        noise_budget.integrated_jitter(values, LOOP)


@pytest.mark.parametrize("key", ["f_ref_hz", "beta_lsb", "lsb_time_s", "sigma_s"])
def test_missing_or_bad_loop_setting_fails(key):
    loop = dict(LOOP)
    del loop[key]
    with pytest.raises(MeasureError):
        noise_budget.integrated_jitter(blocks(), loop)
    with pytest.raises(MeasureError):
        noise_budget.integrated_jitter(blocks(), dict(LOOP, **{key: float("nan")}))


# DETECTOR BUFFER NOISE

STAGE_LOG = """stage {node}
held = {held}
onoise_total = 3.0e-03
onoise_total.m.xfront.{first}.msky130_fd_pr__nfet_01v8 = 2.0e-03
onoise_total.m.xfront.{first}.msky130_fd_pr__nfet_01v8.id = 1.9e-03
onoise_total.m.xfront.{second}.msky130_fd_pr__pfet_01v8 = 1.0e-03
onoise_total.m.xfront.{other}.msky130_fd_pr__nfet_01v8 = 5.0e-03
"""

STAGE_DEVICES = {"dpb": ("xm1", "xm2"), "dp": ("xm3", "xm4"), "ckb": ("xm5", "xm6"), "ck": ("xm7", "xm8")}


def stage_log(held=1e-6, skip=None):
    text = ""
    for node, _, _ in noise.DETECTOR_STAGES:
        if node != skip:
            first, second = STAGE_DEVICES[node]
            text += STAGE_LOG.format(node=node, held=held, first=first, second=second, other="xm19")
    return text


def stage_devices():
    return {node: [f"xfront.{name}" for name in names] for node, names in STAGE_DEVICES.items()}


def test_buffer_stage_noise_counts_its_own_devices():
    voltages = noise.stage_noise(stage_log(), stage_devices())
    for node, *_ in noise.DETECTOR_STAGES:
        assert voltages[node] == pytest.approx(math.sqrt(5e-6))


def test_buffer_stage_does_not_take_a_device_whose_name_only_begins_alike():
    devices = stage_devices()
    devices["dpb"] = ["xfront.xm1"]
    text = stage_log().replace("xfront.xm19.", "xfront.xm1x.")
    assert noise.stage_noise(text, devices)["dpb"] == pytest.approx(2e-3)


def test_buffer_stage_missing_or_off_its_threshold_fails():
    with pytest.raises(MeasureError):
        noise.stage_noise(stage_log(skip="ckb"), stage_devices())
    with pytest.raises(MeasureError):
        noise.stage_noise(stage_log(held=0.2), stage_devices())
    devices = stage_devices()
    devices["ck"] = ["xfront.xm30"]
    with pytest.raises(MeasureError):
        noise.stage_noise(stage_log(), devices)


# DETECTOR NAMES IN THE NETLIST

FLAT_FRONTEND = """* frontend, extracted
.subckt frontend inp inn fb fbb early ref ib vdd vss
XM0 xpd_dpb fb vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 m=1
XM1 vdd fb xpd_dpb vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 m=1
XM2 xpd_dp xpd_dpb vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 m=1
XM3 xpd_dp xpd_dpb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 m=1
XM4 xpd_ckb ref vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 m=1
XM5 xpd_ckb ref vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15 m=1
XM6 xpd_ck xpd_ckb vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 m=1
XM7 xpd_ck xpd_ckb vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15 m=1
X8 xpd_dpb vss sky130_fd_pr__cap_mim_m3_1 l=3.31 w=3.31
.ends frontend
"""


def test_detector_view_of_the_drawn_block(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT_FRONTEND)
    nodes, devices = noise.detector_view(str(path))
    assert nodes["dpb"] == "xfront.xpd_dpb"
    assert devices["dpb"] == ["xfront.xm0", "xfront.xm1"]
    assert devices["ck"] == ["xfront.xm6", "xfront.xm7"]


def test_detector_view_of_the_schematic(tmp_path):
    path = tmp_path / "cells.spice"
    with open(os.path.join(HERE, "..", "circuits", "bbpd.spice")) as handle:
        path.write_text(handle.read())
    nodes, devices = noise.detector_view(str(path))
    assert nodes["ckb"] == "xfront.xpd.ckb"
    assert devices["ckb"] == ["xfront.xpd.xck1n", "xfront.xpd.xck1p"]
    assert devices["dp"] == ["xfront.xpd.xdp2n", "xfront.xpd.xdp2p"]


def test_detector_view_without_the_detector_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT_FRONTEND.replace("XM6 xpd_ck ", "XM6 xpd_other ").replace("XM7 xpd_ck ", "XM7 xpd_other "))
    with pytest.raises(MeasureError):
        noise.detector_view(str(path))
    path.write_text(".subckt rx inp inn out ib vdd vss\n.ends rx\n")
    with pytest.raises(MeasureError):
        noise.detector_view(str(path))
    with pytest.raises(MeasureError):
        noise.detector_view(str(tmp_path / "missing.spice"))


# DIVIDER DELAY

def test_divider_delay_through_the_chain():
    step = 1e-12
    time = np.arange(0, 40e-9, step)
    frequency = 3.2e9
    waves = {"outp": 0.9 + 0.35 * np.sin(2 * np.pi * frequency * time)}
    waves["outn"] = 1.8 - waves["outp"]
    halving = {"cml_div2", "stage2", "stage3", "stage4", "divided"}
    delays = {name: 20e-12 + 5e-12 * index for index, (name, _) in enumerate(noise.DIVIDER_CHAIN[1:])}
    transitions = np.arange(0, 300) / (2 * frequency)
    for name, (positive, negative) in noise.DIVIDER_CHAIN[1:]:
        transitions = (transitions[::2] if name in halving else transitions) + delays[name]
        level = np.zeros_like(time)
        for index, moment in enumerate(transitions):
            level[time >= moment] = (index + 1) % 2
        if negative:
            waves[positive], waves[negative] = 0.9 + 0.2 * level, 1.1 - 0.2 * level
        else:
            waves[positive] = 1.8 * level
    delay, stages = noise.divider_timing(time, waves, 5e-9)
    assert stages["cml_div2"]["delay"] == pytest.approx(delays["cml_div2"], abs=2 * step)
    assert stages["fb"]["delay"] == pytest.approx(delays["fb"], abs=2 * step)
    assert delay == pytest.approx(sum(delays.values()), abs=10 * step)
    assert stages["fb"]["slope"] > 0
    assert stages["fb"]["swing"] == pytest.approx(1.8)
    assert stages["cml_div2"]["swing"] == pytest.approx(0.4)
    fb_edges = noise.measure.crossings(time, waves["fb"], 0.9, "rise")
    assert stages["fb"]["moment"] == pytest.approx(fb_edges[-1], abs=step)


def test_divider_without_an_fb_edge_fails():
    time = np.arange(0, 10e-9, 1e-12)
    waves = {positive: np.full_like(time, 0.9) for _, (positive, _) in noise.DIVIDER_CHAIN}
    waves.update({"outn": np.full_like(time, 0.9), "xsynth.div2n": np.full_like(time, 0.9)})
    with pytest.raises(MeasureError):
        noise.divider_timing(time, waves, 1e-9)


# DIVIDER STAGE NOISE

def test_edge_jitter_of_a_known_noise_current_and_slope():
    # 4e-24 A^2/Hz on a node slewed by 0.1 mA at 100 V/ns over a 1.8 V swing integrates for 9 ps
    expected = math.sqrt(4e-24 * 9e-12 / 2) / 1e-4
    assert noise.edge_jitter(4e-24, 1e-4, 1e11, 1.8) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(42.43e-15, rel=1e-3)
    assert noise.edge_jitter(4e-24, 1e-4, -1e11, 1.8) == pytest.approx(expected, rel=1e-12)
    assert noise.edge_jitter(4e-24, 2e-4, 1e11, 1.8) == pytest.approx(expected / 2 / math.sqrt(2), rel=1e-12)
    assert noise.edge_jitter(16e-24, 1e-4, 1e11, 1.8) == pytest.approx(2 * expected, rel=1e-12)
    with pytest.raises(MeasureError):
        noise.edge_jitter(4e-24, 0.0, 1e11, 1.8)
    with pytest.raises(MeasureError):
        noise.edge_jitter(4e-24, 1e-4, 0.0, 1.8)


STAGE_CELLS = """.subckt toggle clock in out comp vdd vss
xthird_p out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xthird_n1 out clock mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ stacked
xthird_n2 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xcouple_p out comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xnext_p comp out vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xload out vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdrive out drive vdd vss buffer
.ends toggle
.subckt buffer in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends buffer
.subckt wrap a b c d vdd vss
xtoggle a b c d vdd vss toggle
.ends wrap
"""


def test_stage_owns_its_stack_and_holds_its_inputs():
    cells = noise.netlist_cells(STAGE_CELLS)
    devices = noise.cell_devices(cells, "toggle")
    assert [device["name"] for device in devices][-2:] == ["xdrive.xp", "xdrive.xn"]
    assert devices[-1]["nodes"] == ["drive", "out", "vss", "vss"]
    own, free, held = noise.stage_view(devices, ("out",), cells["toggle"]["ports"])
    assert [device["name"] for device in own] == ["xthird_p", "xthird_n1", "xthird_n2", "xcouple_p"]
    assert free == ["mid"]
    assert held == ["clock", "comp", "in"]
    own, free, held = noise.stage_view(devices, ("drive",), cells["toggle"]["ports"])
    assert [device["name"] for device in own] == ["xdrive.xp", "xdrive.xn"]
    assert held == ["out"]
    with pytest.raises(MeasureError):
        noise.stage_view(devices, ("nowhere",), cells["toggle"]["ports"])


def test_stage_nodes_resolve_to_top_level_names():
    cells = noise.netlist_cells(STAGE_CELLS)
    top = {"xwrap": ["ta", "tb", "tc", "td", "vdd", "0"]}
    path = [("xwrap", "wrap"), ("xtoggle", "toggle")]
    assert noise.top_name("mid", path, cells, top) == "xwrap.xtoggle.mid"
    assert noise.top_name("in", path, cells, top) == "tb"
    assert noise.top_name("vss", path, cells, top) == "0"
    assert noise.top_name("drive", path, cells, top) == "xwrap.xtoggle.drive"


def test_netlist_without_the_cell_fails():
    with pytest.raises(MeasureError):
        noise.cell_devices(noise.netlist_cells(STAGE_CELLS), "tspc_div16")


STAGE_NOISE_LOG = """i(vsense_single_0) = -2.000000e-04
i(vsense_pair_0) = 3.000000e-04
i(vsense_pair_1) = -1.000000e-04
stage single
onoise_spectrum = 2.000000e-12
stage pair
onoise_spectrum = 3.000000e-12
"""
NOISE_STAGES = [dict(name="single", outputs=("out",)), dict(name="pair", outputs=("outp", "outn"))]


def test_stage_currents_and_densities_are_read():
    figures = noise.stage_figures(STAGE_NOISE_LOG, NOISE_STAGES)
    assert figures["single"]["current_a"] == pytest.approx(2e-4)
    assert figures["single"]["density_a2_hz"] == pytest.approx(4e-24)
    assert figures["pair"]["current_a"] == pytest.approx(2e-4)
    assert figures["pair"]["density_a2_hz"] == pytest.approx(9e-24)


@pytest.mark.parametrize("old, new", [("stage pair\n", ""), ("i(vsense_pair_1) = -1.000000e-04\n", ""),
                                      ("onoise_spectrum = 2.000000e-12", "onoise_spectrum = nan"),
                                      ("= -2.000000e-04", "= 0.000000e+00")])
def test_stage_noise_log_with_a_missing_or_garbled_line_fails(old, new):
    assert old in STAGE_NOISE_LOG
    with pytest.raises(MeasureError):
        noise.stage_figures(STAGE_NOISE_LOG.replace(old, new), NOISE_STAGES)


def test_stage_noise_deck_holds_every_input_and_senses_the_output():
    cells = noise.netlist_cells(STAGE_CELLS)
    own, free, held = noise.stage_view(noise.cell_devices(cells, "toggle"), ("out",), cells["toggle"]["ports"])
    stage = dict(name="third", devices=own, free=free, held=held, outputs=("out",))
    values = {"third": {"out": 0.9, "clock": 1.7, "comp": 0.2, "in": 1.1}}
    lines = noise.stage_noise_lines("header.spice", "cells.spice", [stage], values)
    assert "xthird_xthird_n1 third_out third_clock third_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines
    assert "vheld_third_0 third_clock 0 dc 1.7" in lines
    assert "vfix_third_0 third_out_fixed 0 dc 0.9 ac 1" in lines
    assert not any(line.startswith("vheld") and " third_mid " in line for line in lines)
    assert ".options sparse" in lines


def test_dco_share_of_unequal_groups_in_both_orders():
    first = blocks(dco_sources={"core": -120.0, "tail": -130.0}, dco_flicker_corners_hz={"core": 0.0, "tail": 0.0})
    second = blocks(dco_sources={"core": -130.0, "tail": -120.0}, dco_flicker_corners_hz={"core": 0.0, "tail": 0.0})
    assert noise_budget.dco_share(first, "tail") == pytest.approx(1 / 11)
    assert noise_budget.dco_share(second, "tail") == pytest.approx(10 / 11)
    with pytest.raises(MeasureError):
        noise_budget.dco_share(first, "coil")


def test_noise_deck_holds_the_dco_and_coil_without_loads(tmp_path):
    circuit = noise.circuit_lines(str(tmp_path), "header.spice", "cells.spice", 8, 80)
    assert any(line.startswith("xsynth ") for line in circuit)
    tank = noise.tank_only(circuit)
    assert not any(line.startswith(("xsynth", "xentry", "cwire_fb", "cdetector", "cload")) for line in tank)
    dco_lines = [line for line in tank if line.startswith("xdco ")]
    assert len(dco_lines) == 1 and dco_lines[0].split()[-4:] == ["ib_dco", "vdd", "0", "dco"]
    assert "xcoil outp outn 0 coil" in tank
    assert any(line.startswith("xbias ") for line in tank)
    assert sum(line.startswith("vcode_") for line in tank) == 23


def test_band_past_half_the_reference_frequency():
    slow_reference = dict(LOOP, f_ref_hz=97.5e6)
    result = noise_budget.integrated_jitter(blocks(), slow_reference, f_low=1e4, f_high=5e7)
    nominal = noise_budget.integrated_jitter(blocks(), LOOP)
    assert result["total_s"] == pytest.approx(nominal["total_s"], rel=0.1)
    with pytest.raises(MeasureError):
        noise_budget.integrated_jitter(blocks(), dict(LOOP, f_ref_hz=40e6))


# DETECTOR RAMP

def test_ramp_settles_then_climbs_and_falls():
    leads = np.array([-1e-12, 0.0, 1e-12])
    ramp = noise.up_and_down(leads)
    assert len(ramp) == noise.SETTLE_LEADS + 2 * len(leads) + 1
    assert np.all(ramp[:noise.SETTLE_LEADS] == -1e-12 - noise.RESET_LEAD)
    assert list(ramp[noise.SETTLE_LEADS:noise.SETTLE_LEADS + 3]) == [-1e-12, 0.0, 1e-12]
    assert ramp[noise.SETTLE_LEADS + 3] == 1e-12 + noise.RESET_LEAD
    assert list(ramp[-3:]) == [1e-12, 0.0, -1e-12]


def test_ramp_crossings_continue_by_whole_periods():
    period = noise.DETECTOR_PERIOD
    measured = [1.0e-8, 2.0e-8 + 3e-12, 3.0e-8 + 4e-12]
    crossings = noise.ramp_crossings(measured, 5)
    assert list(crossings[:3]) == measured
    assert crossings[3] == pytest.approx(measured[2] + period, abs=1e-18)
    assert crossings[4] == pytest.approx(measured[2] + 2 * period, abs=1e-18)
    assert list(noise.ramp_crossings(measured, 2)) == measured[:2]


# DETECTOR DRIVE

DRIVE = dict(true_ramp=20e-12, complement_ramp=25e-12, complement_delay=3e-12)


def pwl_points(line):
    values = line[line.index("pwl(") + 4:line.rindex(")")].replace("{vdd}", "1.8").split()
    return np.array(values, dtype=float).reshape(-1, 2)


def test_driver_inputs_cross_at_the_lead_and_the_complement_follows():
    crossing, lead, skew = 20e-9, 3e-12, -40e-12
    true_line, complement_line = noise.data_edges([crossing], [lead], skew, DRIVE)
    true_points, complement_points = pwl_points(true_line), pwl_points(complement_line)
    assert true_points[0, 1] == pytest.approx(1.8) and complement_points[0, 1] == 0
    middle = crossing - lead + skew
    falling = np.interp(0.9, true_points[1:3, 1][::-1], true_points[1:3, 0][::-1])
    assert falling == pytest.approx(middle, abs=1e-16)
    assert true_points[2, 0] - true_points[1, 0] == pytest.approx(DRIVE["true_ramp"])
    rising = np.interp(0.9, complement_points[1:3, 1], complement_points[1:3, 0])
    assert rising - falling == pytest.approx(DRIVE["complement_delay"], abs=1e-16)
    assert complement_points[2, 0] - complement_points[1, 0] == pytest.approx(DRIVE["complement_ramp"])
    later, _ = noise.data_edges([crossing], [lead + 2e-12], skew, DRIVE)
    assert pwl_points(later)[1, 0] == pytest.approx(true_points[1, 0] - 2e-12, abs=1e-16)


def test_drive_edges_of_known_ramps():
    step = 0.1e-12
    time = np.arange(0, 2e-9, step)
    fb_edge = 1.5e-9
    true_middle, complement_middle = fb_edge - 30e-12, fb_edge - 26e-12
    waves = {"xsynth.xdiv16.second_true": np.clip(0.9 - (time - true_middle) * 1.8 / 20e-12, 0, 1.8),
             "xsynth.xdiv16.second_comp": np.clip(0.9 + (time - complement_middle) * 1.8 / 30e-12, 0, 1.8),
             "fbb": np.clip(0.9 - (time - fb_edge - 5e-12) * 1.8 / 40e-12, 0, 1.8)}
    drive = noise.drive_edges(time, waves, fb_edge)
    assert drive["output_skew"] == pytest.approx(5e-12, abs=2 * step)
    assert drive["true_ramp"] == pytest.approx(20e-12, rel=1e-3)
    assert drive["complement_ramp"] == pytest.approx(30e-12, rel=1e-3)
    assert drive["complement_delay"] == pytest.approx(4e-12, abs=2 * step)
    swapped = {"xsynth.xdiv16.second_true": waves["xsynth.xdiv16.second_comp"],
               "xsynth.xdiv16.second_comp": waves["xsynth.xdiv16.second_true"], "fbb": waves["fbb"]}
    with pytest.raises(MeasureError):
        noise.drive_edges(time, swapped, fb_edge)


def test_coarse_window_moves_toward_the_turn():
    leads = np.arange(-6e-12, 10.01e-12, 2e-12)
    early = [(lead, True) for lead in leads]
    late = [(lead, False) for lead in leads]
    turning = [(lead, bool(lead > 1e-12)) for lead in leads]
    assert noise.window_shift((early, early)) == -1
    assert noise.window_shift((late, turning)) == 1
    assert noise.window_shift((turning, turning)) == 0
    with pytest.raises(MeasureError):
        noise.window_shift((late, early))


def test_ramp_resets_outside_its_own_window():
    leads = np.array([22e-12, 23e-12])
    ramp = noise.up_and_down(leads)
    assert ramp[0] == pytest.approx(22e-12 - noise.RESET_LEAD)
    assert ramp[noise.SETTLE_LEADS + 2] == pytest.approx(23e-12 + noise.RESET_LEAD)


def test_detector_buffer_bisection_follows_the_inverting_driver():
    nodes = {node: f"xfront.xpd.{node}" for node, _, _ in noise.DETECTOR_STAGES}
    lines = noise.detector_noise_lines("header.spice", os.path.join(HERE, "..", "circuits", "tspc_div16.spice"),
                                       nodes)
    text = "\n".join(lines)
    assert "xdrive_d d_drive d vdd 0 tspc_div16_driver" in lines
    # dpb falls as fb rises, so it rises with fb's driver input and an output above half lowers the input
    dpb = text[text.index("alter vd dc = $middle"):]
    assert dpb.index("set high = $middle") < dpb.index("set low = $middle")
    dp = text[text.index("echo stage dpb"):]
    dp = dp[dp.index("alter vd dc = $middle"):]
    assert dp.index("set low = $middle") < dp.index("set high = $middle")


def test_detector_deck_without_the_driver_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt tspc_div16 inp inn fb fbb vdd vss\n.ends tspc_div16\n")
    with pytest.raises(MeasureError):
        noise.frontend_deck("title", "header.spice", str(path), [])


def test_noise_deck_drops_the_sigma_delta_clock_load(tmp_path):
    circuit = noise.circuit_lines(str(tmp_path), "header.spice", "cells.spice", 8, 80)
    circuit += ["cwire_ck_sd ck_sd 0 30f", "xck_sd_load ck_sd 0 0 vdd vdd ck_sd_load sky130_fd_sc_hd__clkbuf_8"]
    tank = noise.tank_only(circuit)
    assert not any("ck_sd" in line for line in tank)


# CHARACTERISATION AT EACH REFERENCE

def stub_characterisation(monkeypatch, calls):
    def dco_point(workdir, header, netlist, band, code, coil, label, costs, extra_saves=()):
        calls.append((label, band, code, bool(extra_saves)))
        return dict(band=band, code=code, f0_hz=3.0e9 + 1e7 * band + 1e4 * code, dco_cycle_jitter_s=1e-14 * band,
                    dco_sources={"core": -120.0}), ([], np.zeros(2), {}, 0.0)

    monkeypatch.setattr(noise, "coil_values", lambda netlist: (1e-9, 1.0))
    monkeypatch.setattr(noise, "circuit_lines", lambda *arguments: [])
    monkeypatch.setattr(noise, "divider_stages", lambda netlist, circuit: [])
    monkeypatch.setattr(noise, "divider_saves", lambda stages: ["fb"])
    monkeypatch.setattr(noise, "dco_point", dco_point)
    monkeypatch.setattr(noise, "divider_timing", lambda *arguments: (7e-10, {"fb": dict(moment=1e-9, delay=2e-11)}))
    monkeypatch.setattr(noise, "divider_noise", lambda *arguments: (3e-13, {"fb": 3e-13}, {"fb": {"current_a": 1e-4}}))
    monkeypatch.setattr(noise, "drive_edges", lambda *arguments: DRIVE)
    monkeypatch.setattr(noise, "receiver_jitter", lambda *arguments: {"jitter_fs": 190.0, "delay_ps": 800.0})
    monkeypatch.setattr(noise, "detector", lambda *arguments: dict(detector_offset_s=1e-12))


def test_each_reference_gets_its_own_dco_point_and_the_nominal_one_fills_the_old_keys(tmp_path, monkeypatch):
    calls = []
    stub_characterisation(monkeypatch, calls)
    result = noise.characterise(str(tmp_path), "header.spice", "cells.spice", 1.8, 7, 167,
                                {97.5e6: (9, 200), 102.5e6: (5, 151)})
    assert calls == [("97.5", 9, 200, False), ("100", 7, 167, True), ("102.5", 5, 151, False)]
    assert set(result["by_reference"]) == {"97.5", "100", "102.5"}
    assert result["by_reference"]["97.5"]["code"] == 200
    assert result["by_reference"]["102.5"]["f_ref_hz"] == 102.5e6
    assert result["f0_hz"] == result["by_reference"]["100"]["f0_hz"] == pytest.approx(3.0e9 + 7e7 + 1.67e6)
    assert result["dco_cycle_jitter_s"] == pytest.approx(7e-14)
    assert result["divider_jitter_s"] == pytest.approx(3e-13)


def test_a_given_nominal_reference_overrides_band_and_code(tmp_path, monkeypatch):
    calls = []
    stub_characterisation(monkeypatch, calls)
    result = noise.characterise(str(tmp_path), "header.spice", "cells.spice", 1.8, 7, 167, {100e6: (8, 90)})
    assert calls == [("100", 8, 90, True)]
    assert result["code"] == 90


def test_a_figure_that_is_not_finite_fails(tmp_path, monkeypatch):
    calls = []
    stub_characterisation(monkeypatch, calls)
    monkeypatch.setattr(noise, "receiver_jitter", lambda *arguments: {"jitter_fs": float("nan"), "delay_ps": 800.0})
    with pytest.raises(MeasureError):
        noise.characterise(str(tmp_path), "header.spice", "cells.spice", 1.8, 7, 167)


# NOTE TABLES


def run_folder(tmp_path, drop=None):
    point = dict(band=7, code=167, f0_hz=3.2e9, amplitude_v=0.35, isf_rms=0.7, isf_mean=0.003,
                 dco_flicker_corner_hz=1e4, dco_cycle_jitter_s=2.3e-14, kick_fit_residual_s=5e-15)
    blocks = dict(by_reference={"100": point}, dco_sources={"core": -125.0}, rx_jitter_s=1.9e-13,
                  detector_noise_s=3.8e-13, divider_jitter_s=3.5e-13, divider_stage_jitter_s={"fb": 7e-14},
                  cpu_by_part_s={"kick_run": 46.0})
    figures = {"by_reference": {"1e+08": dict(rj_ps=0.14, rj_by_source_ps={"core": 0.05}, sigma_ps=0.45, beta_lsb=0.05,
                                            alpha_lsb=0.0002, lsb_time_s=1.16e-12, bw_mhz=1.3)}}
    if drop:
        del blocks[drop]
    (tmp_path / "blocks.json").write_text(json.dumps(blocks))
    (tmp_path / "model_figures.json").write_text(json.dumps(figures))
    return str(tmp_path)


def test_note_tables_read_a_whole_run(tmp_path):
    blocks, figures = plot_noise.read_run(run_folder(tmp_path))
    loop = plot_noise.tracking_loop(blocks, figures["by_reference"]["100"], "100")
    assert loop["f_ref_hz"] == pytest.approx(100e6)
    assert loop["sigma_s"] == pytest.approx(math.hypot(0.45e-12, 3.8e-13))


def test_note_tables_from_a_run_without_its_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        plot_noise.read_run(str(tmp_path))
    with pytest.raises(MeasureError):
        plot_noise.read_run(run_folder(tmp_path, drop="divider_jitter_s"))
    (tmp_path / "model_figures.json").write_text("{garbled")
    with pytest.raises(MeasureError):
        plot_noise.read_run(str(tmp_path))


def test_note_tables_replace_only_their_own_place(tmp_path):
    doc = tmp_path / "note.md"
    doc.write_text(f"# Note\n\n{plot_noise.BEGIN}\nold\n{plot_noise.END}\n\nAfter.\n")
    plot_noise.write_tables(str(doc), [plot_noise.BEGIN, "new", plot_noise.END])
    assert doc.read_text() == f"# Note\n\n{plot_noise.BEGIN}\nnew\n{plot_noise.END}\n\nAfter.\n"
    doc.write_text("# Note\n")
    with pytest.raises(MeasureError):
        plot_noise.write_tables(str(doc), [plot_noise.BEGIN, "new", plot_noise.END])


def test_note_tables_take_blocks_alone_only_when_asked(tmp_path):
    folder = run_folder(tmp_path)
    os.remove(os.path.join(folder, "model_figures.json"))
    blocks, figures = plot_noise.read_run(folder, with_figures=False)
    assert figures is None and blocks["rx_jitter_s"] == pytest.approx(1.9e-13)
    with pytest.raises(MeasureError):
        plot_noise.read_run(folder)


def test_note_references_need_several_points(tmp_path):
    path = tmp_path / "three.json"
    path.write_text(json.dumps({"by_reference": {"100": {}}}))
    with pytest.raises(MeasureError):
        plot_noise.read_references(str(path))
    path.write_text(json.dumps({"by_reference": {"97.5": {}, "100": {}, "102.5": {}}}))
    with pytest.raises(MeasureError):
        plot_noise.read_references(str(path))
    path.write_text(json.dumps({"by_reference": {"97.5": {}, "100": {}, "102.5": {}}, "cpu_s": 1.0,
                                "cpu_by_part_s": {}}))
    assert list(plot_noise.read_references(str(path))["by_reference"]) == ["97.5", "100", "102.5"]
