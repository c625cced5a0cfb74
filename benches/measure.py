"""Waveform measurements shared by the Rioma benches."""

import os

import numpy as np


class MeasureError(Exception):
    pass


# SIGNOFF COMMAND BENCHES

def signoff_environment(environment=None):
    """Header, netlist, run folder and supply that signoff hands a command bench."""
    environment = os.environ if environment is None else environment
    try:
        return (environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                environment["SIGNOFF_DIR"], float(environment["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"signoff environment incomplete: {error}") from error


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written as `wrdata path v(a) v(b) ...`.

    wrdata repeats the time column before every vector, so a file of n vectors
    has 2n columns. Returns the time and one array per name.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(
            f"{path}: expected {2 * len(names)} columns for {names}, found {data.shape[1]}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# CROSSINGS

def crossings(time, signal, level, edge="rise"):
    """Times at which signal crosses level, linearly interpolated.

    edge is "rise", "fall" or "both".
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two or more points")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("signal holds a non-finite value")
    above = signal >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise MeasureError(f"unknown edge {edge!r}")
    t0, t1 = time[change], time[change + 1]
    v0, v1 = signal[change], signal[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(times, start, stop):
    times = np.asarray(times)
    return times[(times >= start) & (times <= stop)]


# FREQUENCY AND DUTY

def frequency(time, signal, level, start, stop, minimum_cycles=4):
    """Mean frequency over whole cycles between start and stop, from rising crossings."""
    edges = window(crossings(time, signal, level, "rise"), start, stop)
    if edges.size < minimum_cycles + 1:
        raise MeasureError(
            f"only {edges.size} rising edges between {start:.4g} and {stop:.4g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, signal, level, start, stop, minimum_cycles=4):
    """Mean high fraction in percent over whole cycles between start and stop."""
    rises = window(crossings(time, signal, level, "rise"), start, stop)
    falls = crossings(time, signal, level, "fall")
    if rises.size < minimum_cycles + 1:
        raise MeasureError(f"only {rises.size} rising edges in the duty window")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle at {first:.6g} s")
        high.append((inside[0] - first) / (second - first))
    return 100.0 * float(np.mean(high))


def slope_at(time, signal, level, edge="rise", index=0):
    """Slope in V/s of signal where it crosses level, from the two samples around the crossing."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    if change.size <= index:
        raise MeasureError(f"no {edge} crossing number {index} at {level} V")
    k = change[index]
    return (signal[k + 1] - signal[k]) / (time[k + 1] - time[k])


def worst_from_center(values, center):
    """The value furthest from center, so that a duty or an error picks its worst side."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=lambda value: abs(value - center))
