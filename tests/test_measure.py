import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def square(frequency, duty, stop, step=1e-12, low=0.0, high=1.8, rise=20e-12):
    time = np.arange(0.0, stop, step)
    phase = (time * frequency) % 1.0
    edge = rise * frequency
    signal = np.where(phase < duty, high, low)
    ramp_up = phase < edge
    signal = np.where(ramp_up, low + (high - low) * phase / edge, signal)
    ramp_down = (phase >= duty) & (phase < duty + edge)
    signal = np.where(ramp_down, high - (high - low) * (phase - duty) / edge, signal)
    return time, signal


# CROSSINGS

def test_crossings_of_a_sine_have_known_times():
    time = np.linspace(0, 1e-9, 10001)
    signal = np.sin(2 * np.pi * 3.2e9 * time)
    rises = measure.crossings(time, signal, 0.0, "rise")
    falls = measure.crossings(time, signal, 0.0, "fall")
    period = 1 / 3.2e9
    assert rises[0] == pytest.approx(period, abs=1e-15)
    assert falls[0] == pytest.approx(period / 2, abs=1e-15)


def test_crossings_tell_rise_from_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert list(measure.crossings(time, signal, 1.0, "rise")) == [0.5]
    assert list(measure.crossings(time, signal, 1.0, "fall")) == [2.5]
    assert list(measure.crossings(time, signal, 1.0, "both")) == [0.5, 2.5]


def test_crossings_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "sideways")


# FREQUENCY

def test_frequency_of_a_known_sine():
    time = np.arange(0, 20e-9, 5e-12)
    signal = 0.9 + 0.6 * np.sin(2 * np.pi * 3.21e9 * time + 0.3)
    assert measure.frequency(time, signal, 0.9, 2e-9, 18e-9) == pytest.approx(3.21e9, rel=1e-5)


def test_frequency_needs_cycles():
    time = np.arange(0, 1e-9, 5e-12)
    signal = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, signal, 0.0, 0, 1e-9)


# DUTY

@pytest.mark.parametrize("duty", [0.30, 0.50, 0.62])
def test_duty_of_known_squares(duty):
    time, signal = square(1e9, duty, 12e-9)
    assert measure.duty(time, signal, 0.9, 1e-9, 11e-9) == pytest.approx(100 * duty, abs=0.2)


def test_duty_of_an_inverted_square_is_the_complement():
    time, signal = square(1e9, 0.30, 12e-9)
    assert measure.duty(time, 1.8 - signal, 0.9, 1e-9, 11e-9) == pytest.approx(70.0, abs=0.2)


def test_duty_fails_on_a_flat_signal():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.duty(time, np.zeros_like(time), 0.9, 0, 10e-9)


# SLOPE

def test_slope_sign_and_size():
    time = np.linspace(0, 1e-9, 1001)
    ramp = 1.8 * time / 1e-9
    assert measure.slope_at(time, ramp, 0.9, "rise") == pytest.approx(1.8e9, rel=1e-6)
    assert measure.slope_at(time, 1.8 - ramp, 0.9, "fall") == pytest.approx(-1.8e9, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.slope_at(time, ramp, 0.9, "fall")


# WORST

def test_worst_from_center_in_both_orders():
    assert measure.worst_from_center([48.0, 52.5], 50.0) == 52.5
    assert measure.worst_from_center([52.5, 48.0], 50.0) == 52.5
    assert measure.worst_from_center([46.0, 52.5], 50.0) == 46.0
    with pytest.raises(measure.MeasureError):
        measure.worst_from_center([], 50.0)


# FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 1\n1e-12 0.5 1e-12 0.8\n2e-12 1.0 2e-12 0.6\n")
    time, signals = measure.read_wrdata(path, ["a", "b"])
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(signals["b"]) == [1, 0.8, 0.6]


def test_read_wrdata_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0\n1e-12 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 1\n1e-12 0.5 1e-12 0.8\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short, ["a", "b", "c"])


# SIGNOFF ENVIRONMENT

def test_signoff_environment_reads_and_fails():
    environment = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                   "SIGNOFF_DIR": "/tmp/run", "SIGNOFF_VDD": "1.71"}
    assert measure.signoff_environment(environment) == ("h.spice", "n.spice", "/tmp/run", 1.71)
    with pytest.raises(measure.MeasureError):
        measure.signoff_environment({key: value for key, value in environment.items() if key != "SIGNOFF_DIR"})
    with pytest.raises(measure.MeasureError):
        measure.signoff_environment(dict(environment, SIGNOFF_VDD="high"))
