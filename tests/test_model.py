import importlib.util
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "model"
CASES = ROOT / "tests" / "cases"
TIME_LIMIT = 600


def build_plant_bench():
    BUILD.mkdir(parents=True, exist_ok=True)
    output = BUILD / "rioma_plant_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(output), "-s", "rioma_plant_tb",
               str(ROOT / "model" / "rioma_plant.sv"), str(ROOT / "model" / "rioma_plant_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    assert result.returncode == 0, result.stderr
    return output


@pytest.fixture(scope="module")
def plant_bench():
    return build_plant_bench()


# PLANT

def test_plant_known_answers(plant_bench, tmp_path):
    result = subprocess.run(["vvp", "-n", str(plant_bench), f"+work={tmp_path}"],
                            capture_output=True, text=True, timeout=TIME_LIMIT)
    assert result.returncode == 0, result.stderr
    failures = re.findall(r"^FAIL .*$", result.stdout, re.M)
    done = re.search(r"^DONE (\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert done, result.stdout
    assert not failures and int(done.group(2)) == 0, "\n".join(failures)
    assert int(done.group(1)) >= 17


@pytest.mark.parametrize("table, message", [
    (CASES / "model_table_garbled.csv", "is not band,fine,f_hz"),
    (CASES / "model_table_short.csv", "has no code in band"),
    (CASES / "model_table_missing.csv", "cannot open table"),
])
def test_plant_refuses_a_bad_table(plant_bench, table, message):
    result = subprocess.run(["vvp", "-n", str(plant_bench), f"+table={table}"],
                            capture_output=True, text=True, timeout=TIME_LIMIT)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "loaded" not in result.stdout


def period_spectrum(plant_bench, tmp_path, corner):
    path = tmp_path / f"periods_{corner:g}.txt"
    result = subprocess.run(["vvp", "-n", str(plant_bench), f"+work={tmp_path}", f"+periods={path}",
                             f"+flicker_corner_hz={corner}"], capture_output=True, text=True, timeout=TIME_LIMIT)
    assert result.returncode == 0, result.stdout + result.stderr
    periods = np.loadtxt(path)
    assert periods.size == 32768
    window = np.hanning(periods.size)
    f_sample = tank(7, 128, 1.2e-15) / 32
    density = 2 * np.abs(np.fft.rfft((periods - periods.mean()) * window)) ** 2 / (f_sample * np.sum(window ** 2))
    return np.fft.rfftfreq(periods.size, 1 / f_sample), density


def test_plant_dco_noise_has_its_white_level_and_flicker_corner(plant_bench, tmp_path):
    f_sample = tank(7, 128, 1.2e-15) / 32
    white = 2 * (0.08e-12) ** 2 * (100e6 / f_sample) / f_sample
    frequencies, density = period_spectrum(plant_bench, tmp_path, 0)
    middle = (frequencies > 1e6) & (frequencies < 1e7)
    assert np.mean(density[middle]) / white == pytest.approx(1, rel=0.1)
    frequencies, density = period_spectrum(plant_bench, tmp_path, 1e6)
    low = (frequencies > 1e4) & (frequencies < 1e5)
    ratio = np.mean(density[low] / (white * (1 + 1e6 / frequencies[low])))
    assert ratio == pytest.approx(1, rel=0.3)
    assert np.mean(density[middle] / (white * (1 + 1e6 / frequencies[middle]))) == pytest.approx(1, rel=0.1)


def test_plant_reads_the_dco_bench_table(plant_bench):
    result = subprocess.run(["vvp", "-n", str(plant_bench), f"+table={CASES / 'dco_table_tt.csv'}"],
                            capture_output=True, text=True, timeout=TIME_LIMIT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "loaded" in result.stdout


# BENCH FUNCTIONS

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

INDUCTANCE = 1e-9


def tank(band, code, bow=0.0):
    capacitance = 2.2e-12 + band * 62e-15 + code * 0.62e-15 + bow * code * (255 - code) / 127.5 ** 2
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))


def known_rows(bow=0.0):
    rows = []
    for band in range(16):
        codes = (0, 128, 255) if band in (0, 7, 15) else (0, 255) if band in (3, 10) else (128,)
        rows.extend((band, code, tank(band, code, bow)) for code in codes)
    return rows


def second_order(frequencies, natural, damping):
    s = 2j * np.pi * np.asarray(frequencies)
    omega = 2 * np.pi * natural
    return (2 * damping * omega * s + omega ** 2) / (s ** 2 + 2 * damping * omega * s + omega ** 2)


def test_bandwidth_and_peaking_of_a_known_second_order_transfer():
    natural, damping = 1e6, 0.7
    frequencies = np.geomspace(1e4, 5e7, 3000)
    bandwidth, peaking = bench.bandwidth_and_peaking(frequencies, np.abs(second_order(frequencies, natural, damping)))
    term = 1 + 2 * damping ** 2
    expected = natural * math.sqrt(term + math.sqrt(term ** 2 + 1))
    assert bandwidth == pytest.approx(expected, rel=2e-3)
    ratio = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    expected_peak = 10 * math.log10((1 + 4 * damping ** 2 * ratio)
                                    / ((1 - ratio) ** 2 + 4 * damping ** 2 * ratio))
    assert peaking == pytest.approx(expected_peak, abs=0.01)
    assert 1.5 < peaking < 2.5


def test_bandwidth_refuses_tones_that_never_fall_or_start_low():
    frequencies = [1e5, 1e6, 2e6]
    with pytest.raises(bench.MeasureError):
        bench.bandwidth_and_peaking(frequencies, [1.0, 0.9, 0.8])
    with pytest.raises(bench.MeasureError):
        bench.bandwidth_and_peaking(frequencies, [0.5, 0.4, 0.3])
    with pytest.raises(bench.MeasureError):
        bench.bandwidth_and_peaking([2e6, 1e6, 3e6], [1.0, 0.5, 0.2])


def test_detector_gain_fit_recovers_a_known_loop():
    f_ref, beta, alpha, lsb_time, gain = 100e6, 0.045, 0.045 / 256, 1.12e-12, 1.4e12
    tones = np.array(bench.TONES_HZ)
    exact = np.abs(bench.loop_transfer(tones, f_ref, gain, beta, alpha, lsb_time))
    wobble = 1 + 0.05 * np.where(np.arange(tones.size) % 2, 1, -1)
    fitted = bench.fit_detector_gain(tones, exact * wobble, f_ref, beta, alpha, lsb_time)
    assert fitted == pytest.approx(gain, rel=0.03)
    doubled = bench.fit_detector_gain(tones, np.abs(bench.loop_transfer(tones, f_ref, 2 * gain, beta, alpha,
                                                                        lsb_time)), f_ref, beta, alpha, lsb_time)
    assert doubled == pytest.approx(2 * gain, rel=1e-3)


def test_loop_transfer_has_unit_gain_at_low_frequency_and_falls_above_the_bandwidth():
    values = np.abs(bench.loop_transfer([1e3, 3e7], 100e6, 1.4e12, 0.045, 0.045 / 256, 1.12e-12))
    assert values[0] == pytest.approx(1, abs=1e-3)
    assert values[1] < 0.1


def test_lock_in_reads_a_known_tone():
    f_ref, frequency, amplitude = 100e6, 1e6, 0.25e-12
    times = np.arange(6000) / f_ref + 3.7e-6
    response = 0.7 * amplitude * np.sin(2 * np.pi * frequency * times - 0.6) + 40e-12
    quiet = 1e-12 * np.cos(2 * np.pi * 37e3 * times)
    value = bench.lock_in(times, response + quiet, quiet, frequency, amplitude)
    assert abs(value) == pytest.approx(0.7, rel=1e-6)
    assert np.angle(value) == pytest.approx(-0.6, abs=1e-6)
    with pytest.raises(bench.MeasureError):
        bench.lock_in(times, response + np.nan, quiet, frequency, amplitude)


def test_integrated_jitter_of_a_known_spectrum():
    f_sample, count = 100e6, 32768
    generator = np.random.default_rng(5)
    white = generator.normal(0, 1e-12, count)
    times = np.arange(count) / f_sample
    inside = 2e-12 * np.sin(2 * np.pi * 1.00e6 * times)
    outside = 5e-12 * np.sin(2 * np.pi * 3.2e3 * times)
    drift = 1e-9 + 1e-15 * np.arange(count)
    assert bench.integrated_jitter(white, f_sample) == pytest.approx(1e-12, rel=0.03)
    total = bench.integrated_jitter(white + inside + outside + drift, f_sample)
    assert total == pytest.approx(math.sqrt(1e-24 + 2e-24), rel=0.03)
    half = bench.integrated_jitter(white, f_sample, f_low=1e4, f_high=25e6)
    assert half == pytest.approx(math.sqrt(0.5) * 1e-12, rel=0.03)


def test_integrated_jitter_refuses_a_short_or_broken_record():
    with pytest.raises(bench.MeasureError):
        bench.integrated_jitter(np.zeros(512), 100e6)
    with pytest.raises(bench.MeasureError):
        bench.integrated_jitter(np.zeros(4096), 100e6)
    broken = np.zeros(32768)
    broken[7] = np.nan
    with pytest.raises(bench.MeasureError):
        bench.integrated_jitter(broken, 100e6)


def test_worst_picks_the_largest_in_either_order():
    assert bench.worst([0.4, 1.3]) == 1.3
    assert bench.worst([1.3, 0.4]) == 1.3
    with pytest.raises(bench.MeasureError):
        bench.worst([])


@pytest.mark.parametrize("values, expected", [
    ([1.5, 2.9], 2.9), ([1.1, 2.5], 1.1), ([0.8, 2.0], 0.8), ([2.0, 3.4], 3.4), ([0.9, 3.05], 0.9),
])
def test_worst_bandwidth_is_the_one_nearest_or_beyond_a_limit(values, expected):
    assert bench.worst_bandwidth(values) == expected
    assert bench.worst_bandwidth(values[::-1]) == expected


def test_table_fit_follows_a_known_tank():
    table = bench.fit_table(known_rows(bow=1.2e-15))
    exact = np.array([[tank(band, code, 1.2e-15) for code in range(256)] for band in range(16)])
    assert np.max(np.abs(table / exact - 1)) < 8e-5
    straight = bench.fit_table(known_rows())
    exact = np.array([[tank(band, code) for code in range(256)] for band in range(16)])
    assert np.max(np.abs(straight / exact - 1)) < 1e-9


def test_operating_point_gives_the_band_level_and_fine_gain():
    table = bench.fit_table(known_rows())
    band, level, gain = bench.operating_point(table, 3.2e9)
    assert tank(band, level) == pytest.approx(3.2e9, rel=1e-6)
    assert abs(level - 128) < 62 / 0.62
    slope = tank(band, level - 0.5) - tank(band, level + 0.5)
    assert gain == pytest.approx(slope, rel=0.01)
    with pytest.raises(bench.MeasureError):
        bench.operating_point(table, 5e9)


def test_lsb_time_is_the_fine_step_over_one_reference_period():
    table = bench.fit_table(known_rows())
    band, level, _ = bench.operating_point(table, 3.2e9)
    step = tank(band, int(level)) - tank(band, int(level) + 1)
    assert bench.lsb_time(table, band, level, 100e6) == pytest.approx(step / 3.2e9 * 10e-9, rel=1e-6)
    assert 0.5e-12 < bench.lsb_time(table, band, level, 100e6) < 2e-12
    with pytest.raises(bench.MeasureError):
        bench.lsb_time(table, 16, 10, 100e6)
    with pytest.raises(bench.MeasureError):
        bench.lsb_time(table, 3, 256, 100e6)


@pytest.mark.parametrize("rows", [
    [row for row in known_rows() if row[0] != 4],
    [(band, 128, tank(band, 128)) for band in range(16)],
    known_rows() + [(16, 0, 3.2e9)],
    known_rows() + [(3, 300, 3.2e9)],
    known_rows() + [(3, 100, float("nan"))],
])
def test_table_fit_refuses_a_short_or_garbled_table(rows):
    with pytest.raises(bench.MeasureError):
        bench.fit_table(rows)


def test_figures_reads_every_name_once():
    text = "lock_us = 12.5\nerror_rms_ps = 0.4561\nDONE\n"
    assert bench.figures(text, ["lock_us", "error_rms_ps"]) == {"lock_us": 12.5, "error_rms_ps": 0.4561}


@pytest.mark.parametrize("text", [
    "lock_us = 12.5\nDONE\n",
    "lock_us = 12.5\nlock_us = 13\nerror_rms_ps = 0.4\n",
    "lock_us = none\nerror_rms_ps = 0.4\n",
    "lock_us = nan\nerror_rms_ps = 0.4\n",
])
def test_figures_fails_on_a_missing_or_garbled_figure(text):
    with pytest.raises(bench.MeasureError):
        bench.figures(text, ["lock_us", "error_rms_ps"])


def test_noise_settings_need_every_block_figure():
    blocks = {"rx_jitter_s": 0.19e-12, "detector_offset_s": 1e-12, "detector_noise_s": 0.2e-12,
              "detector_aperture_s": 0.5e-12, "detector_hysteresis_s": -3.1e-12, "divider_delay_s": 100e-12,
              "divider_jitter_s": 0.05e-12, "dco_cycle_jitter_s": 80e-15, "dco_flicker_corner_hz": 2e5}
    settings = bench.noise_settings(blocks)
    assert float(settings["detector_hysteresis_ps"]) == pytest.approx(3.1)
    assert float(settings["detector_aperture_ps"]) == pytest.approx(0.5)
    assert float(settings["dco_flicker_corner_hz"]) == pytest.approx(2e5)
    assert float(settings["divider_delay_ps"]) == pytest.approx(100)
    assert float(settings["dco_jitter_ps"]) == pytest.approx(0.08)
    del blocks["rx_jitter_s"]
    with pytest.raises(bench.MeasureError):
        bench.noise_settings(blocks)


# SV MODEL

@pytest.fixture(scope="module")
def model_program(tmp_path_factory):
    return bench.build_model(str(tmp_path_factory.mktemp("model")))


def step_arguments(**changes):
    arguments = {"mode": "step", "table": CASES / "dco_table_tt.csv", "band": 8, "level": 69.24,
                 "beta": 4, "alpha": 0.0625, "phase_ps": 60, "step_ps": 20, "cycles": 10,
                 "f_ref_hz": 100e6, "detector_offset_ps": 0, "divider_delay_ps": 100}
    arguments.update(changes)
    return arguments


STEP_LINE = re.compile(r"^cycle (\d+) error_ps (\S+) early ([01]) code (\d+)$")


def test_step_mode_prints_ten_cycles_of_the_step_response(model_program, tmp_path):
    text = bench.run_model(model_program, step_arguments(), str(tmp_path / "step.log"))
    lines = [line for line in text.splitlines() if line.strip()]
    cycles = [STEP_LINE.match(line) for line in lines if line.startswith("cycle ")]
    assert len(cycles) == 10 and all(cycles)
    assert lines[-1] == "DONE" and len(lines) == 11
    errors = [float(match.group(2)) for match in cycles]
    decisions = [int(match.group(3)) for match in cycles]
    codes = [int(match.group(4)) for match in cycles]
    assert [int(match.group(1)) for match in cycles] == list(range(10))
    assert errors[0] == pytest.approx(60, abs=1e-3)
    assert all(decision == (error < 0) for error, decision in zip(errors, decisions))
    assert codes[0] == 69
    # fb lags, so the code falls and the DCO speeds up, and the step of ref takes 20 ps off at once.
    # From a preset start the first decision reaches the banks at the third edge.
    moved = next(cycle for cycle, code in enumerate(codes) if code != codes[0])
    assert moved <= 3 and codes[moved] < codes[0]
    assert errors[0] - errors[1] == pytest.approx(20, abs=1.0)
    assert errors[moved + 1] < errors[moved] - 2


def test_step_mode_with_a_negative_error_raises_the_code(model_program, tmp_path):
    text = bench.run_model(model_program, step_arguments(phase_ps=-60, step_ps=0), str(tmp_path / "step.log"))
    cycles = [STEP_LINE.match(line) for line in text.splitlines() if line.startswith("cycle ")]
    codes = [int(match.group(4)) for match in cycles]
    errors = [float(match.group(2)) for match in cycles]
    assert int(cycles[0].group(3)) == 1
    moved = next(cycle for cycle, code in enumerate(codes) if code != codes[0])
    assert moved <= 3 and codes[moved] > codes[0]
    assert errors[moved + 2] > errors[moved]


@pytest.mark.parametrize("changes", [
    {"mode": "nonsense"},
    {"table": CASES / "model_table_garbled.csv"},
    {"table": CASES / "model_table_missing.csv"},
    {"band": 16},
])
def test_a_model_run_that_dies_fails(model_program, tmp_path, changes):
    with pytest.raises(bench.MeasureError):
        bench.run_model(model_program, step_arguments(**changes), str(tmp_path / "dead.log"))


def test_cold_start_locks_within_the_limit(model_program, tmp_path):
    arguments = {"mode": "lock", "table": CASES / "dco_table_tt.csv", "f_ref_hz": 100e6, "cycles": 256,
                 "divider_delay_ps": 100}
    text = bench.run_model(model_program, arguments, str(tmp_path / "lock.log"))
    values = bench.figures(text, ["lock_us", "lock_band", "lock_violations", "gear_violations"])
    assert 5 < values["lock_us"] < 20
    assert values["lock_band"] in (7, 8)
    assert values["lock_violations"] == 0 and values["gear_violations"] == 0
    moved = bench.run_model(model_program, {**arguments, "trim_offset_lsb": 3}, str(tmp_path / "moved.log"))
    assert 5 < bench.figures(moved, ["lock_us"])["lock_us"] < 20


def test_a_reference_out_of_reach_never_locks_and_fails(model_program, tmp_path):
    arguments = {"mode": "lock", "table": CASES / "dco_table_tt.csv", "f_ref_hz": 115e6, "cycles": 16,
                 "lock_limit_cycles": 3000}
    with pytest.raises(bench.MeasureError):
        bench.run_model(model_program, arguments, str(tmp_path / "lock.log"))


def test_a_missing_model_program_fails(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.run_model(str(tmp_path / "none"), step_arguments(), str(tmp_path / "none.log"))


def test_a_run_cut_short_fails(model_program, tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.run_model(model_program, step_arguments(cycles=100000), str(tmp_path / "slow.log"), time_limit=1)


@pytest.mark.parametrize("row", ["8,128,3280000000.0x", "8,128", "8,128,3.28 GHz", "8,128,3.28e9,1", "8;128;3.28e9"])
def test_the_model_refuses_a_garbled_table_row(model_program, tmp_path, row):
    table = tmp_path / "table.csv"
    table.write_text((CASES / "dco_table_tt.csv").read_text() + row + "\n")
    log_path = tmp_path / "garbled.log"
    with pytest.raises(bench.MeasureError):
        bench.run_model(model_program, step_arguments(table=table), str(log_path))
    assert "is not band,fine,f_hz" in log_path.read_text()
    table.write_text((CASES / "dco_table_tt.csv").read_text() + "8,128,3.28e9\n")
    assert "DONE" in bench.run_model(model_program, step_arguments(table=table), str(log_path))


NOISY = {"mode": "track", "f_ref_hz": 102.5e6, "cycles": 1500, "settle_cycles": 200, "receiver_jitter_ps": 0.2,
         "detector_offset_ps": 0.5, "detector_noise_ps": 0.3, "detector_aperture_ps": 0.4,
         "detector_hysteresis_ps": 0.2, "divider_delay_ps": 100, "divider_jitter_ps": 0.1, "dco_jitter_ps": 0.05,
         "dco_flicker_corner_hz": 1e5}


def test_icarus_and_verilator_run_the_same_noisy_model(model_program, tmp_path):
    program = tmp_path / "rioma_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), "-s",
                             "rioma_model"] + bench.model_sources(), capture_output=True, text=True,
                            timeout=TIME_LIMIT)
    assert result.returncode == 0, result.stderr
    dumps = []
    for name, command in (("icarus", ["vvp", "-n", str(program)]), ("verilator", [model_program])):
        dump = tmp_path / f"{name}.csv"
        arguments = {**NOISY, "table": CASES / "dco_table_tt.csv", "dump": dump}
        result = subprocess.run(command + [f"+{key}={value}" for key, value in arguments.items()],
                                capture_output=True, text=True, timeout=TIME_LIMIT)
        assert result.returncode == 0 and "DONE" in result.stdout, result.stdout[-2000:]
        dumps.append(dump.read_text())
    errors = [float(line.split(",")[2]) for line in dumps[0].splitlines()[1:]]
    assert len(errors) == NOISY["cycles"] and np.std(errors) > 0.2e-12
    assert dumps[0] == dumps[1]


def test_a_model_that_does_not_build_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module rioma_model;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(bench, "model_sources", lambda: [str(broken)])
    with pytest.raises(bench.MeasureError):
        bench.build_model(str(tmp_path / "broken"))
    monkeypatch.undo()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.MeasureError):
        bench.build_model(str(tmp_path / "no_tool"))


# LOCK FAILURE

NO_LOCK = ("verilator/rioma_model +verilator+quiet +mode=lock\nlock_us = none within 8192 cycles\n"
           "unlocked_cycles = 0\n[84020824821] %Fatal: rioma_model.sv:490: Assertion failed in "
           "rioma_model.run_lock: rioma_model: no lock\n%Error: model/rioma_model.sv:490: Verilog $stop\n"
           "Aborting...\n")


def test_never_locked_reads_a_run_to_its_limit():
    assert bench.never_locked(NO_LOCK, 8192)
    assert not bench.never_locked(NO_LOCK, 3000)
    assert not bench.never_locked(NO_LOCK.replace("none within 8192 cycles", "13.0157"), 8192)
    assert not bench.never_locked(NO_LOCK + "[0] %Fatal: rioma_plant.sv:12: Assertion failed in "
                                  "rioma_model.plant.load_table: rioma_plant: table row out of range\n", 8192)
    assert not bench.never_locked(NO_LOCK.replace("%Fatal", "%Info"), 8192)
    assert not bench.never_locked(NO_LOCK.replace("[84020824821] %Fatal:", "%Fatal:"), 8192)
    assert not bench.never_locked(NO_LOCK + "lock_us = none within 8192 cycles\n", 8192)
    assert not bench.never_locked("", 8192)


def lock_arguments(table, f_ref, limit=3000):
    return {"mode": "lock", "table": table, "f_ref_hz": f_ref, "cycles": 16, "lock_limit_cycles": limit}


def test_cold_start_out_of_reach_gives_no_lock_and_no_crash(model_program, tmp_path):
    arguments = lock_arguments(CASES / "dco_table_tt.csv", 115e6)
    assert bench.cold_start(model_program, arguments, str(tmp_path / "lock.log")) is None
    locked = bench.cold_start(model_program, lock_arguments(CASES / "dco_table_tt.csv", 100e6),
                              str(tmp_path / "locked.log"))
    assert 5 < locked < 20


def test_cold_start_still_fails_a_run_that_dies(model_program, tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.cold_start(model_program, lock_arguments(CASES / "model_table_garbled.csv", 100e6),
                         str(tmp_path / "dead.log"))
    with pytest.raises(bench.MeasureError):
        bench.cold_start(str(tmp_path / "none"), lock_arguments(CASES / "dco_table_tt.csv", 100e6),
                         str(tmp_path / "none.log"))


def test_worst_lock_counts_a_reference_without_lock_as_its_limit():
    limit = 8192 / 97.5e6 * 1e6
    assert bench.worst_lock({97.5e6: [13.0, None], 100e6: [12.0, 12.5]}) == pytest.approx(limit)
    assert bench.worst_lock({100e6: [12.0, 12.5], 97.5e6: [None]}) == pytest.approx(limit)
    assert bench.worst_lock({97.5e6: [13.0, 14.0], 100e6: [16.5, 12.0]}) == pytest.approx(16.5)
    assert bench.worst_lock({100e6: [16.5, 12.0], 97.5e6: [13.0, 14.0]}) == pytest.approx(16.5)
    with pytest.raises(bench.MeasureError):
        bench.worst_lock({})


def crossed_table(path):
    """The tt table with band bits 1 and 3 exchanged, as a DCO whose bit drivers are crossed gives it."""
    lines = [line for line in (CASES / "dco_table_tt.csv").read_text().splitlines()
             if line and not line.startswith("#")]
    rows = []
    for line in lines[1:]:
        band, rest = line.split(",", 1)
        band = int(band)
        crossed = (band & 0b0101) | ((band >> 1) & 1) << 3 | ((band >> 3) & 1) << 1
        rows.append(f"{crossed},{rest}")
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    return path


def test_crossed_band_bits_give_a_failing_lock_figure_and_no_tracking(model_program, tmp_path, capsys):
    table = str(crossed_table(tmp_path / "crossed.csv"))
    locks = bench.quiet_lock_times(model_program, str(tmp_path), table)
    assert sorted(locks) == sorted(bench.F_REFS)
    assert any(None in times for times in locks.values())
    assert bench.report_no_lock(str(tmp_path), locks, "without noise", 0.0) == 0
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1
    match = re.fullmatch(r"lock_us = (\S+)", printed[0])
    assert match and float(match.group(1)) > 20
    assert not list(tmp_path.glob("model_limit_*")) and not list(tmp_path.glob("model_transfer_*"))


def test_the_same_table_uncrossed_locks_at_every_reference(model_program, tmp_path):
    locks = bench.quiet_lock_times(model_program, str(tmp_path), str(CASES / "dco_table_tt.csv"))
    assert all(5 < times[0] < 20 for times in locks.values())


def test_lock_with_noise_stops_at_the_first_run_without_lock(model_program, tmp_path):
    settings = {"receiver_jitter_ps": "0.2", "detector_offset_ps": "0", "detector_noise_ps": "0.4",
                "detector_aperture_ps": "0.5", "detector_hysteresis_ps": "0", "divider_delay_ps": "100",
                "divider_jitter_ps": "0.2", "dco_jitter_ps": "0.02", "dco_flicker_corner_hz": "3e4"}
    messages = []
    table = str(crossed_table(tmp_path / "crossed.csv"))
    times = bench.lock_times(model_program, str(tmp_path), table, settings, 97.5e6, messages.append)
    assert times == [None]
    assert "no lock" in messages[0]
    times = bench.lock_times(model_program, str(tmp_path), str(CASES / "dco_table_tt.csv"), settings, 100e6,
                             messages.append)
    assert len(times) == 2 and all(5 < time < 20 for time in times)


# TANK SETTLING

def lagged_tank(steps, tau, start=5e-9, settle=3.5e-9, window=2e-9, step=2e-12):
    """Tank voltage whose frequency follows each setting's frequency with a first-order lag."""
    slot = settle + window
    time = np.arange(0, start + slot * len(steps), step)
    targets = np.array([steps[min(max(int((t - start) // slot), 0), len(steps) - 1)] for t in time])
    frequency = np.empty_like(time)
    frequency[0] = targets[0]
    decay = math.exp(-step / tau)
    for index in range(1, time.size):
        frequency[index] = targets[index] + (frequency[index - 1] - targets[index]) * decay
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * step)])
    return time, np.sin(2 * np.pi * phase)


def test_tank_settling_recovers_a_known_lag_after_steps_both_ways():
    settings = [(0, 0), (0, 128), (0, 255), (1, 128), (1, 0)]
    frequencies = [3.30e9, 3.25e9, 3.20e9, 3.18e9, 3.23e9]
    for tau in (0.2e-9, 0.4e-9):
        time, tank_voltage = lagged_tank(frequencies, tau)
        median, steps = bench.tank_settling(time, tank_voltage, settings, 5e-9, 3.5e-9, 2e-9)
        assert [(step["band"], step["code"]) for step in steps] == [(0, 128), (0, 255), (1, 0)]
        assert [step["step_hz"] > 0 for step in steps] == [False, False, True]
        assert median == pytest.approx(tau, rel=0.03)
        assert all(step["tau_s"] == pytest.approx(tau, rel=0.03) for step in steps)


def test_tank_settling_refuses_a_sweep_without_fine_steps_or_with_a_broken_wave():
    time, tank_voltage = lagged_tank([3.30e9, 3.25e9, 3.20e9], 0.3e-9)
    with pytest.raises(bench.MeasureError):
        bench.tank_settling(time, tank_voltage, [(0, 128), (1, 128), (2, 128)], 5e-9, 3.5e-9, 2e-9)
    broken = tank_voltage.copy()
    broken[100] = np.nan
    with pytest.raises(bench.MeasureError):
        bench.tank_settling(time, broken, [(0, 0), (0, 128), (0, 255)], 5e-9, 3.5e-9, 2e-9)
    with pytest.raises(bench.MeasureError):
        bench.tank_settling(time, np.zeros_like(time) + 0.1, [(0, 0), (0, 128), (0, 255)], 5e-9, 3.5e-9, 2e-9)


# FRACTION SWEEP

def test_fraction_ratio_puts_the_level_at_its_fraction():
    table = bench.fit_table(known_rows())
    for fraction in (0.002, 0.5, 0.995):
        ratio = bench.fraction_ratio(table, 7, 120, fraction, 100e6)
        shifted = table[7] * (1 + ratio)
        level = 120 + (shifted[120] - 3.2e9) / (shifted[120] - shifted[121])
        assert level - 120 == pytest.approx(fraction, abs=1e-6)
    # a faster DCO needs a higher code, so a higher fraction asks for more offset
    assert bench.fraction_ratio(table, 7, 120, 0.9, 100e6) > bench.fraction_ratio(table, 7, 120, 0.1, 100e6)
    with pytest.raises(bench.MeasureError):
        bench.fraction_ratio(table, 7, 255, 0.5, 100e6)
    with pytest.raises(bench.MeasureError):
        bench.fraction_ratio(table, 7, 120, 1.0, 100e6)


def test_landed_fraction_must_lie_in_the_lsb_above_its_code():
    assert bench.landed_fraction(120.37, 120) == pytest.approx(0.37)
    assert bench.landed_fraction(119.995, 120) == pytest.approx(-0.005)
    for level in (121.2, 119.9):
        with pytest.raises(bench.MeasureError):
            bench.landed_fraction(level, 120)


def test_worst_case_picks_the_worst_fraction_in_either_order():
    cases = [dict(fraction=0.002, dj_pp_ps=0.61), dict(fraction=0.5, dj_pp_ps=0.43),
             dict(fraction=0.875, dj_pp_ps=0.25)]
    assert bench.worst_case(cases, "dj_pp_ps")["fraction"] == 0.002
    assert bench.worst_case(cases[::-1], "dj_pp_ps")["fraction"] == 0.002
    assert bench.worst_case(cases, "dj_pp_ps", pick=min)["fraction"] == 0.875
    assert bench.worst_case(cases[::-1], "dj_pp_ps", pick=min)["fraction"] == 0.875
    with pytest.raises(bench.MeasureError):
        bench.worst_case([], "dj_pp_ps")
    with pytest.raises(bench.MeasureError):
        bench.worst_case(cases + [dict(fraction=0.3)], "dj_pp_ps")
    with pytest.raises(bench.MeasureError):
        bench.worst_case(cases + [dict(fraction=0.3, dj_pp_ps=float("nan"))], "dj_pp_ps")


# TRANSFER FROM THE TONES

def noisy_tones(natural, damping, seeds=4, scatter_db=0.3):
    tones = np.array(bench.TONES_HZ)
    exact = np.abs(second_order(tones, natural, damping))
    generator = np.random.default_rng(11)
    return tones, exact, [exact * 10 ** (generator.normal(0, scatter_db, tones.size) / 20) for _ in range(seeds)]


def test_tones_give_the_bandwidth_and_peak_of_a_known_response_with_noise():
    natural, damping = 0.75e6, 1.2
    tones, exact, gains = noisy_tones(natural, damping)
    dense = np.geomspace(1e4, 1e8, 20000)
    expected, expected_peak = bench.bandwidth_and_peaking(dense, np.abs(second_order(dense, natural, damping)))
    result = bench.transfer_from_tones(tones, gains)
    assert 1.0e6 < expected < 3.0e6
    assert result["bandwidth_hz"] == pytest.approx(expected, rel=0.05)
    assert result["peaking_db"] == pytest.approx(expected_peak, abs=0.35)
    assert np.all(np.array(result["spread_db"]) > 0.05) and np.all(np.array(result["spread_db"]) < 0.8)
    assert len(result["mean_db"]) == len(tones)
    doubled = bench.transfer_from_tones(tones, noisy_tones(natural / 2, damping)[2])
    assert doubled["bandwidth_hz"] == pytest.approx(expected / 2, rel=0.07)


def test_tones_take_their_peak_from_the_tones_and_not_from_a_shape():
    tones = np.array(bench.TONES_HZ)
    flat = np.where(tones < 1.5e6, 1.0, 10 ** (-6 * np.log2(tones / 1.5e6) / 20))
    bumped = flat.copy()
    bumped[2] *= 10 ** (0.8 / 20)
    result = bench.transfer_from_tones(tones, [bumped, bumped * 1.001])
    assert result["peaking_db"] == pytest.approx(0.8, abs=0.01)
    assert bench.transfer_from_tones(tones, [flat, flat * 1.001])["peaking_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("gains", [
    [[1.0] * len(bench.TONES_HZ)],
    [[1.0] * len(bench.TONES_HZ), [1.0] * (len(bench.TONES_HZ) - 1)],
    [[1.0] * len(bench.TONES_HZ), [float("nan")] + [1.0] * (len(bench.TONES_HZ) - 1)],
    [[1.0] * len(bench.TONES_HZ), [0.0] + [1.0] * (len(bench.TONES_HZ) - 1)],
])
def test_tones_refuse_one_seed_or_garbled_gains(gains):
    with pytest.raises(bench.MeasureError):
        bench.transfer_from_tones(bench.TONES_HZ, gains)


def test_agreement_is_relative_to_the_budget_and_refuses_no_budget():
    assert bench.agreement(0.12, 0.10) == pytest.approx(20)
    assert bench.agreement(0.08, 0.10) == pytest.approx(20)
    with pytest.raises(bench.MeasureError):
        bench.agreement(0.1, 0.0)
    with pytest.raises(bench.MeasureError):
        bench.agreement(float("nan"), 0.1)


# FRACTION AND IDEAL DAC IN THE MODEL

def table_rows(path):
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    assert lines[0] == "band,fine,f_hz"
    rows = []
    for line in lines[1:]:
        band, fine, frequency = line.split(",")
        rows.append((int(band), int(fine), float(frequency)))
    return rows


def quiet_track(model_program, tmp_path, name, **changes):
    arguments = {"mode": "track", "table": CASES / "dco_table_tt.csv", "f_ref_hz": 100e6, "quiet": 1,
                 "divider_delay_ps": 100, "settle_cycles": 1000, "cycles": 2048}
    arguments.update(changes)
    text = bench.run_model(model_program, arguments, str(tmp_path / f"{name}.log"))
    return bench.figures(text, ["band", "level_mean", "error_pp_ps", "error_rms_ps"])


def test_a_dco_offset_lands_the_tracking_level_at_its_fraction(model_program, tmp_path):
    table = bench.fit_table(table_rows(CASES / "dco_table_tt.csv"))
    natural = quiet_track(model_program, tmp_path, "natural")
    band, code = int(natural["band"]), int(round(natural["level_mean"]))
    for fraction in (0.1, 0.9):
        ratio = bench.fraction_ratio(table, band, code, fraction, 100e6)
        landed = quiet_track(model_program, tmp_path, f"fraction{fraction}", dco_ratio=f"{ratio:.10g}")
        assert int(landed["band"]) == band
        assert landed["level_mean"] - code == pytest.approx(fraction, abs=bench.LANDING_LSB)


def test_the_ideal_dac_reproduces_the_dco_white_fm_above_the_loop(model_program, tmp_path):
    sigma, f_ref = 0.5e-12, 100e6
    dump = tmp_path / "ideal.csv"
    # A preset start, because a cold start does not lock with this much DCO noise
    bench.run_model(model_program, {"mode": "track", "table": CASES / "dco_table_tt.csv", "f_ref_hz": f_ref,
                                    "band": 8, "level": 69.24, "beta": 0.05, "divider_delay_ps": 100,
                                    "dco_jitter_ps": sigma * 1e12, "ideal_dac": 1, "settle_cycles": 500,
                                    "cycles": 32768, "dump": dump},
                    str(tmp_path / "ideal.log"))
    _, output, _ = bench.read_dump(str(dump), 3)
    measured = bench.integrated_jitter(output, f_ref, f_low=30e6, f_high=50e6)
    # A random walk of sigma a cycle, integrated from 30 to 50 MHz where the loop passes it
    expected = sigma * math.sqrt((1 / math.tan(0.3 * math.pi) - 1 / math.tan(0.5 * math.pi)) / (2 * math.pi))
    assert measured == pytest.approx(expected, rel=0.06)


def test_the_ideal_dac_takes_the_rounding_out_of_the_limit_cycle(model_program, tmp_path):
    rounded = quiet_track(model_program, tmp_path, "rounded")
    ideal = quiet_track(model_program, tmp_path, "ideal", ideal_dac=1)
    assert ideal["error_rms_ps"] < 0.8 * rounded["error_rms_ps"]
    assert ideal["level_mean"] == pytest.approx(rounded["level_mean"], abs=0.01)
