import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# KICK RUN
STEPS_PER_CYCLE = 200
PHASES = 16
KICK_FRACTION = 0.005
KICK_RISE_CYCLES = 1 / 160
KICK_FLAT_CYCLES = 1 / 80
SETTLE_CYCLES = 10
SLOT_CYCLES = 1  # whole cycles, so that +q and -q land on the same phase
PRE_RUN = 5e-9
PRE_WINDOW = 1.5e-9
GUESS_FREQUENCY = 3.2e9
GUESS_AMPLITUDE = 0.7
GUESS_COMMON = 0.9
HARMONICS = 4

# NOISE RUN
LOW_FREQUENCY = 1e6
GROUPS = ("core", "tail", "coil", "varactors", "switches")
LOAD_NODES = {"fb", "fbb", "ck_sd", "ser_clk", "entry_out"}
REPORT_OFFSET = 1e6
REFERENCE_PERIOD = 10e-9
NOMINAL_REFERENCE = 100e6
# The held tank shorts the coil at low frequency, where its loss noise is a voltage across the
# tank and no current into it, so the coil counts only near the carrier.
CARRIER_ONLY = ("coil",)

# DIVIDER
DIVIDER_CHAIN = [
    ("tank", ("outp", "outn")),
    ("cml_div2", ("xsynth.div2p", "xsynth.div2n")),
    ("input_pair", ("xsynth.xdiv16.amp_p", None)),
    ("stage1", ("xsynth.xdiv16.clock1", None)),
    ("stage2", ("xsynth.xdiv16.clock2", None)),
    ("stage3", ("xsynth.xdiv16.clock3", None)),
    ("stage4", ("xsynth.xdiv16.clock4", None)),
    ("divided", ("xsynth.xdiv16.divided", None)),
    ("split", ("xsynth.xdiv16.split", None)),
    ("first_pair", ("xsynth.xdiv16.first_true", None)),
    ("second_pair", ("xsynth.xdiv16.second_true", None)),
    ("fb", ("fb", None)),
]
DIVIDER_STAGES = {  # cell, its instance in the synthesizer and its own outputs, for each stage after the tank
    "cml_div2": ("cml_div2", "xdiv2", ("outp", "outn")),
    "input_pair": ("tspc_div16", "xdiv16", ("amp_p",)),
    "stage1": ("tspc_div16", "xdiv16", ("clock1",)),
    "stage2": ("tspc_div16", "xdiv16", ("clock2",)),
    "stage3": ("tspc_div16", "xdiv16", ("clock3",)),
    "stage4": ("tspc_div16", "xdiv16", ("clock4",)),
    "divided": ("tspc_div16", "xdiv16", ("divided",)),
    "split": ("tspc_div16", "xdiv16", ("split",)),
    "first_pair": ("tspc_div16", "xdiv16", ("first_true",)),
    "second_pair": ("tspc_div16", "xdiv16", ("second_true",)),
    "fb": ("tspc_div16", "xdiv16", ("fb",)),
}
DIVIDER_WINDOW = 11e-9  # over one fb period after the first kick
STAGE_NOISE_FREQUENCY = 1e9  # above the flicker corners, where the channel noise is white

# DETECTOR RAMP
DETECTOR_PERIOD = REFERENCE_PERIOD  # the receiver's own sine
REF_DELAY_GUESS = 0.6e-9
DRIVER_SOURCE = 1e3  # ohm, the second coupled pair's output as the loop bench takes it
RAMP_STEP = 5e-12
COARSE_LEADS = np.arange(-4e-12, 24.01e-12, 2e-12)
COARSE_LIMIT = 40e-12  # the coarse window moves by its width, up to this lead, while it misses the turns
FINE_CYCLES = 4
FINE_SPACING = 0.5e-12
RESET_LEAD = 8e-12
SETTLE_LEADS = 15  # the receiver's slow nodes move ref's edge for over 100 ns after its operating point


# RUN FILES

def fresh(path):
    if os.path.exists(path):
        os.remove(path)
    return path


def run_deck(workdir, name, lines):
    deck_path = os.path.join(workdir, f"{name}.sp")
    with open(deck_path, "w") as deck:
        deck.write("\n".join(lines) + "\n")
    log_path = os.path.join(workdir, f"{name}.log")
    spice.run_ngspice(deck_path, log_path)
    with open(log_path) as log:
        return log.read()


def circuit_lines(workdir, header, netlist, band, code):
    """The dco bench's own deck at one band and code, up to its saves and analysis."""
    path = os.path.join(workdir, "dco_circuit.sp")
    dco.write_deck(path, [(band, code)], header, netlist, dco.SETTLE, dco.WINDOW, "unused.txt")
    with open(path) as deck:
        lines = deck.read().splitlines()
    for index, line in enumerate(lines):
        if line.startswith(".save"):
            return lines[1:index]
    raise MeasureError("the dco bench's deck has no .save line")


def coil_values(netlist):
    """Inductance and series loss of the coil subcircuit in a netlist file."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the netlist: {error}") from error
    block = re.search(r"^\.subckt\s+coil\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise MeasureError("the netlist holds no coil subcircuit")
    inductance = resistance = None
    for line in block.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4:
            continue
        if fields[0][0].lower() == "l":
            inductance = spice_number(fields[3])
        elif fields[0][0].lower() == "r":
            resistance = spice_number(fields[3])
    if inductance is None or resistance is None:
        raise MeasureError("the coil subcircuit has no series inductor and resistor")
    return inductance, resistance


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"cannot read the value {text!r}")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise MeasureError(f"cannot read the value {text!r}") from error
    return value * SUFFIXES.get(match.group(2), 1.0)


def printed_values(text):
    """name = value lines of an ngspice log, as a dict."""
    values = {}
    for match in re.finditer(r"^(\S+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values


# KICK SCHEDULE

def kick_schedule(first, period, phases=PHASES, slot_cycles=SLOT_CYCLES):
    """Kick times and signs: +q then -q at each of the phases, one kick a slot."""
    kicks = []
    for phase in range(phases):
        for sign in (1, -1):
            index = len(kicks)
            kicks.append((first + index * slot_cycles * period + phase * period / phases, sign))
    return kicks


def kick_pulses(kicks, current, rise, flat):
    """PWL points of trapezoid current pulses, each centred on its kick time."""
    points = ["0 0"]
    for centre, sign in kicks:
        start = centre - rise - flat / 2
        level = sign * current
        points += [f"{start:.9g} 0", f"{start + rise:.9g} {level:.6g}",
                   f"{start + rise + flat:.9g} {level:.6g}", f"{start + 2 * rise + flat:.9g} 0"]
    return " ".join(points)


# ISF FROM CROSSINGS

def kick_shifts(crossing_times, crossing_rising, kicks, guard):
    """Time shift of the crossings across each kick, by one least-squares fit.

    Each crossing is a line in its index (with its own offset for falling
    crossings and a slow quadratic drift) plus a step at every kick that has
    passed. Crossings within guard after a kick are left out.
    """
    times = np.asarray(crossing_times, dtype=float)
    rising = np.asarray(crossing_rising, dtype=bool)
    kick_times = np.array([time for time, _ in kicks])
    keep = np.ones(times.size, dtype=bool)
    for time in kick_times:
        keep &= ~((times > time - guard) & (times < time + guard))
    index = np.arange(times.size, dtype=float)
    scale = max(index[-1], 1.0)
    columns = [np.ones_like(index), index / scale, (index / scale) ** 2, (~rising).astype(float)]
    columns += [(times > time).astype(float) for time in kick_times]
    matrix = np.column_stack(columns)[keep]
    if matrix.shape[0] < matrix.shape[1] + 8:
        raise MeasureError(f"{matrix.shape[0]} crossings for {matrix.shape[1]} unknowns in the kick fit")
    for column in range(4, matrix.shape[1]):
        before = matrix[:, column] == 0
        if before.sum() < 3 or (~before).sum() < 3:
            raise MeasureError("a kick has fewer than three crossings on one side")
    solution, _, rank, _ = np.linalg.lstsq(matrix, times[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the kick fit is singular")
    residual = times[keep] - matrix @ solution
    return solution[4:], float(np.std(residual))


def phase_at(times, rising_times, period):
    """Phase in radians after the last rising crossing, 0 where the tank rises through zero."""
    result = []
    for time in np.atleast_1d(times):
        before = rising_times[rising_times <= time]
        if before.size == 0:
            raise MeasureError(f"no rising crossing before {time:.6g} s")
        result.append(2 * np.pi * ((time - before[-1]) / period % 1.0))
    return np.array(result)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients [c0/2, a1, b1, a2, b2, ...] of a Fourier series through the samples."""
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    matrix = np.column_stack(columns)
    if matrix.shape[0] <= matrix.shape[1]:
        raise MeasureError("too few ISF samples for the Fourier fit")
    return np.linalg.lstsq(matrix, values, rcond=None)[0]


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * order - 1] * np.cos(order * phases)
        value += coefficients[2 * order] * np.sin(order * phases)
    return value


def isf_from_run(time, tank, kicks, charge, q_max, kick_width):
    """ISF samples, their phases and the Fourier fit from a kicked transient of the tank voltage."""
    rises = measure.crossings(time, tank, 0.0, "rise")
    falls = measure.crossings(time, tank, 0.0, "fall")
    first = kicks[0][0]
    rises_before = rises[rises < first - kick_width]
    if rises_before.size < 4:
        raise MeasureError("fewer than four cycles before the first kick")
    period = float(np.median(np.diff(rises_before[-4:])))
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times)
    times, rising = times[order], rising[order]
    window = times > first - 6 * period
    shifts, residual = kick_shifts(times[window], rising[window], kicks, kick_width)

    # pairs of +q and -q
    kick_phases = phase_at([kick_time for kick_time, _ in kicks], rises, period)
    samples, phases = [], []
    for pair in range(len(kicks) // 2):
        plus, minus = 2 * pair, 2 * pair + 1
        if kicks[plus][1] != 1 or kicks[minus][1] != -1:
            raise MeasureError("kicks must come in +q, -q pairs")
        half = 0.5 * (shifts[plus] - shifts[minus])
        samples.append(-2 * np.pi * half / period * q_max / charge)
        phases.append(float(np.angle(np.exp(1j * kick_phases[plus]) + np.exp(1j * kick_phases[minus])) % (2 * np.pi)))
    samples = np.array(samples)
    phases = np.array(phases)
    coefficients = fourier_fit(phases, samples)
    dense = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    shape = fourier_value(coefficients, dense)
    return dict(period_s=period, phases=phases, isf=samples, coefficients=coefficients,
                isf_mean=float(coefficients[0]), isf_rms=float(np.sqrt(np.mean(shape ** 2))),
                fit_residual_s=residual, lag_s=float(np.mean(0.5 * (shifts[0::2] + shifts[1::2]))))


# DCO RUNS

def start_lines(amplitude, common, frequency, inductance, resistance):
    """Initial tank voltages that carry the coil's peak current, so the start needs no ramp.

    The operating point at t = 0 runs the coil's current through its series
    resistance, so the tank starts at that drop, next to a zero crossing.
    """
    drop = resistance * amplitude / (2 * np.pi * frequency * inductance)
    return [f".ic v(outp)={common + drop / 2:.6g} v(outn)={common - drop / 2:.6g}"]


def pre_run(workdir, circuit, start, label=""):
    """Frequency, amplitude and common mode of the running tank at the dco bench's step."""
    name = f"pre_run_{label}" if label else "pre_run"
    data_path = fresh(os.path.join(workdir, f"{name}.txt"))
    lines = ["dco operating point for the kick run"] + circuit + start + [
        "* only the tank is kept, because keeping every node of the divider cost a third of the run",
        ".save v(outp) v(outn)",
        dco.TRAN_OPTIONS,
        f".tran {dco.MAX_STEP:g} {PRE_RUN:g} 0 {dco.MAX_STEP:g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {data_path} v(outp) v(outn)",
        ".endc",
        ".end",
    ]
    run_deck(workdir, name, lines)
    time, waves = measure.read_wrdata(data_path, ["outp", "outn"])
    inside = time >= PRE_RUN - PRE_WINDOW
    tank = waves["outp"] - waves["outn"]
    amplitude = 0.5 * np.ptp(tank[inside])
    if amplitude < dco.MINIMUM_SWING / 2:
        raise MeasureError(f"the oscillator is not running ({2 * amplitude:.3g} Vpp)")
    frequency = dco.window_frequency(time, tank, PRE_RUN - PRE_WINDOW, PRE_RUN, minimum_cycles=3)
    common = float(np.mean(0.5 * (waves["outp"] + waves["outn"])[inside]))
    return frequency, float(amplitude), common


def kick_run(workdir, circuit, start, frequency, charge, extra_saves=(), label=""):
    period = 1.0 / frequency
    step = period / STEPS_PER_CYCLE
    first = SETTLE_CYCLES * period
    kicks = kick_schedule(first, period)
    stop = kicks[-1][0] + (SLOT_CYCLES + 2) * period
    if extra_saves:
        # the divider's figures need a rising edge of fb after the first kick
        stop = max(stop, first + DIVIDER_WINDOW)
    rise, flat = KICK_RISE_CYCLES * period, KICK_FLAT_CYCLES * period
    current = charge / (rise + flat)
    name = f"kick_run_{label}" if label else "kick_run"
    data_path = fresh(os.path.join(workdir, f"{name}.txt"))
    names = ["v(outp)", "v(outn)"] + [f"v({node})" for node in extra_saves]
    lines = ["dco impulse sensitivity by charge kicks"] + circuit + start + [
        "",
        "* CHARGE KICKS",
        f"ikick outn outp pwl({kick_pulses(kicks, current, rise, flat)})",
        "",
        ".save " + " ".join(names),
        dco.TRAN_OPTIONS,
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {data_path} " + " ".join(names),
        ".endc",
        ".end",
    ]
    run_deck(workdir, name, lines)
    keys = ["outp", "outn"] + list(extra_saves)
    time, waves = measure.read_wrdata(data_path, keys)
    return time, waves, kicks, 2 * rise + flat


# NOISE AT THE BIAS POINTS

def device_group(name):
    """Source group of an ngspice noise generator name."""
    parts = name.lower().replace("onoise_", "onoise.", 1).split(".")
    if "xcoil" in parts:
        return "coil"
    if "xdco" in parts:
        device = parts[parts.index("xdco") + 1]
        if device in ("xmn1", "xmn2", "xmp1", "xmp2"):
            return "core"
        if device.startswith(("xmtail", "xmpdiode", "xmbias", "xmmirror", "xmsegswitch")):
            return "tail"
        if device.startswith(("xvar", "xmfine")):
            return "varactors"
        return "switches"
    if "xbias" in parts:
        return "tail"
    if len(parts) > 1 and parts[1].startswith("rcode"):
        return "switches"
    raise MeasureError(f"no source group for {name}")


def tank_only(circuit):
    """The dco bench's circuit with the DCO and its coil alone in place of the synthesizer.

    The dividers' and obuf's latches make every held operating point need gmin
    stepping, which cost 100 s of .noise at the fast corner, while their own
    noise into the tank stayed 28 to 32 dB under the core pairs at every corner.
    """
    lines = []
    for line in circuit:
        fields = line.split()
        if fields and fields[0] == "xsynth":
            lines.append(f"xdco outp outn {' '.join(dco.CODE_PINS)} ib_dco vdd 0 dco")
            lines.append("xcoil outp outn 0 coil")
        elif not (fields and (fields[0] == "xentry" or LOAD_NODES & set(fields[1:3]))):
            lines.append(line)
    return lines


def generator_kind(name):
    """'device' for a device's whole noise, else the generator's own name (id, 1overf, thermal, ...)."""
    if name.startswith("onoise."):
        parts = name.split(".")
        if parts[-1].startswith("msky130"):
            return "device"
        if len(parts) > 2 and parts[-2].startswith("msky130"):
            return parts[-1]
        raise MeasureError(f"unknown noise generator {name}")
    for kind in ("thermal", "1overf"):
        if name.endswith("_" + kind):
            return kind
    return "device"


def noise_lines(circuit, bias_points, frequencies, raw_paths):
    """A deck that holds the tank at each bias point and runs .noise on the held current."""
    lines = ["dco noise currents at the bias points of one cycle"] + tank_only(circuit) + [
        "",
        "* TANK HOLD",
        "vhold_p outp hold_p dc 0",
        f"vfix_p hold_p 0 dc {bias_points[0][0]:.6g} ac 1",
        "vhold_n outn hold_n dc 0",
        f"vfix_n hold_n 0 dc {bias_points[0][1]:.6g}",
        "* differential current into the tank, one volt an ampere",
        "hsense_p sense middle vhold_p 0.5",
        "hsense_n middle 0 vhold_n -0.5",
        "",
        "* KLU has no noise analysis",
        ".options sparse",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
    ]
    low, high = frequencies
    for (positive, negative), raw_path in zip(bias_points, raw_paths):
        lines += [f"alter vfix_p dc = {positive:.6g}", f"alter vfix_n dc = {negative:.6g}",
                  f"noise v(sense) vfix_p lin 2 {low:.6g} {high:.6g} 1",
                  "* the spectra are the plot before the integrated one",
                  "setplot previous",
                  f"write {raw_path}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return lines


def read_raw(path):
    """Vectors of an ASCII rawfile with real values, by name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if "Values:\n" not in text:
        raise MeasureError(f"{path} holds no values")
    head, body = text.split("Values:\n", 1)
    names = re.findall(r"^\t\d+\t(\S+)\t", head, re.MULTILINE)
    counts = re.search(r"^No\. Variables:\s*(\d+)\s*^No\. Points:\s*(\d+)", head, re.MULTILINE)
    if not counts or int(counts.group(1)) != len(names) or not names:
        raise MeasureError(f"{path} has a garbled header")
    points = int(counts.group(2))
    tokens = body.split()
    if len(tokens) != points * (len(names) + 1):
        raise MeasureError(f"{path} holds {len(tokens)} numbers for {points} points of {len(names)} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(points, len(names) + 1)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a non-finite value")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def parse_noise(raw_paths, frequencies):
    """Noise current densities (A^2/Hz) by group at each bias point and frequency.

    Returns total[group][point, frequency] and its flicker part in the same shape.
    """
    total = {group: np.zeros((len(raw_paths), len(frequencies))) for group in GROUPS}
    flicker = {group: np.zeros((len(raw_paths), len(frequencies))) for group in GROUPS}
    for point, path in enumerate(raw_paths):
        vectors = read_raw(path)
        if "frequency" not in vectors or "onoise_spectrum" not in vectors:
            raise MeasureError(f"{path} holds no noise spectrum")
        if not np.allclose(vectors["frequency"], frequencies, rtol=1e-4):
            raise MeasureError(f"{path} holds frequencies {vectors['frequency']}, not {frequencies}")
        accounted = np.zeros(len(frequencies))
        for name, value in vectors.items():
            if not name.startswith("onoise") or name == "onoise_spectrum":
                continue
            kind = generator_kind(name)
            if kind == "device":
                total[device_group(name)][point] += value ** 2
                accounted += value ** 2
            elif kind == "1overf":
                flicker[device_group(name)][point] += value ** 2
        spectrum = vectors["onoise_spectrum"] ** 2
        if np.any(accounted <= 0) or np.any(np.abs(accounted - spectrum) > 0.02 * spectrum):
            raise MeasureError(f"device noise {accounted} does not add up to the output {spectrum} in {path}")
    return total, flicker


# PHASE NOISE BY SOURCE

def phase_noise_terms(isf_coefficients, bias_phases, total, flicker, q_max, low_frequency=LOW_FREQUENCY):
    """Coefficients of S_phi(f) = white / f^2 + flicker / f^3 (rad^2/Hz, one-sided) for each group.

    total and flicker hold each group's noise current density (A^2/Hz) at the
    bias points, column 0 at low_frequency and column 1 near the carrier.
    White noise near the harmonics is weighted by the ISF without its mean,
    and noise near DC, white and flicker, by the ISF's mean alone.
    """
    gamma = fourier_value(isf_coefficients, bias_phases)
    mean = isf_coefficients[0]
    scale = 1.0 / (q_max ** 2 * (2 * np.pi) ** 2)
    terms = {}
    for group in total:
        carrier = total[group][:, 1]
        low_white = np.clip(total[group][:, 0] - flicker[group][:, 0], 0.0, None)
        if group in CARRIER_ONLY:
            low_white = np.zeros_like(low_white)
        white = np.mean((gamma - mean) ** 2 * carrier) + mean ** 2 * np.mean(low_white)
        pink = mean ** 2 * np.mean(flicker[group][:, 0]) * low_frequency
        terms[group] = dict(white=float(white * scale), flicker=float(pink * scale))
    return terms


def ssb_dbc(term, frequency):
    """L(f) in dBc/Hz of one group's S_phi terms."""
    value = 0.5 * (term["white"] / frequency ** 2 + term["flicker"] / frequency ** 3)
    if value <= 0:
        return float("-inf")
    return 10 * math.log10(value)


def white_jitter(terms, f0, interval=REFERENCE_PERIOD):
    """rms jitter that the white FM part accumulates over interval.

    With S_phi = w / f^2 the phase is a random walk of variance 2 pi^2 w per second.
    """
    white = sum(term["white"] for term in terms.values())
    return math.sqrt(white * interval / 2) / f0


# DIVIDER

def divider_saves(stages=()):
    """Chain nodes, and every node that a stage's noise deck holds, as top-level names."""
    saves = []
    for _, (positive, negative) in DIVIDER_CHAIN[1:]:
        saves += [positive] + ([negative] if negative else [])
    for stage in stages:
        saves += [name for name in stage["top"].values() if name != "0"]
    return list(dict.fromkeys(saves + ["fbb"]))


def divider_timing(time, waves, start):
    """Delay from the tank crossing that clocks the divider to fb's last rising edge, and each stage's edge.

    Each node's causing edge is its latest crossing before the next node's
    edge, so every stage must switch within half a period of its input. Each
    stage's edge gives its moment, its slope at the crossing and the node's
    swing after start.
    """
    signals = []
    inside = time >= start
    for name, (positive, negative) in DIVIDER_CHAIN:
        signal = waves[positive] - (waves[negative] if negative else 0.0)
        level = 0.0 if negative else 0.5 * (np.max(signal[inside]) + np.min(signal[inside]))
        signals.append((name, signal, level))
    fb_name, fb_signal, fb_level = signals[-1]
    edges = measure.window(measure.crossings(time, fb_signal, fb_level, "rise"), start, time[-1])
    if edges.size == 0:
        raise MeasureError("no rising edge of fb after the start")

    # the last edge only, because the divider's bias is still settling at the first
    edge = edges[-1]
    moment = edge
    later = fb_name
    delays = {}
    crossings = {fb_name: edge}
    for name, signal, level in reversed(signals[:-1]):
        before = measure.crossings(time, signal, level, "both")
        before = before[before < moment]
        if before.size == 0:
            raise MeasureError(f"no edge of {name} before {moment:.6g} s")
        delays[later] = moment - before[-1]
        later = name
        moment = before[-1]
        crossings[name] = moment
    stages = {}
    for name, signal, level in signals[1:]:
        index = int(np.searchsorted(time, crossings[name]))
        slope = (signal[index] - signal[index - 1]) / (time[index] - time[index - 1])
        swing = float(np.ptp(signal[inside]))
        if slope == 0 or swing <= 0:
            raise MeasureError(f"the divider's {name} does not switch")
        stages[name] = dict(moment=float(crossings[name]), slope=float(slope), swing=swing,
                            delay=float(delays[name]))
    return float(edge - moment), stages


def netlist_cells(text):
    """Ports and element lines of every subcircuit in a netlist, continuation lines joined."""
    cells, current = {}, None
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and current is not None:
            if current["lines"]:
                current["lines"][-1] += " " + line[1:].strip()
            else:
                current["ports"] += [word for word in line[1:].split() if "=" not in word]
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
            cells[words[1].lower()] = current
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None:
            current["lines"].append(line)
    return cells


def cell_devices(cells, name, prefix="", connections=None):
    """Transistors and resistors of a cell with its subcircuits flattened, by cell-local node names."""
    if name not in cells:
        raise MeasureError(f"the netlist holds no {name}")
    connections = connections or {}
    devices = []
    for line in cells[name]["lines"]:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].lower().startswith("x") or len(words) < 3:
            continue
        model = words[-1].lower()
        nodes = [connections.get(node, prefix + node) for node in words[1:-1]]
        instance = prefix + words[0].lower()
        if model in cells:
            ports = cells[model]["ports"]
            if len(ports) != len(nodes):
                raise MeasureError(f"{instance} gives {len(nodes)} nodes to {model}'s {len(ports)} ports")
            devices += cell_devices(cells, model, instance + ".", dict(zip(ports, nodes)))
        elif re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model) or re.fullmatch(r"sky130_fd_pr__res_\w+", model):
            parameters = [word for word in line.split() if "=" in word]
            devices.append(dict(name=instance, model=model, nodes=nodes, parameters=parameters,
                                fet="fet" in model))
    return devices


def channel_nodes(device):
    return (device["nodes"][0], device["nodes"][2]) if device["fet"] else tuple(device["nodes"][:2])


def stage_view(devices, outputs, ports, supplies=("vdd", "vss")):
    """Own devices of a stage, the free nodes inside it and the nodes that its noise deck holds.

    A stage owns every device whose channel touches its outputs, and the nodes
    beyond those channels that no gate or port reaches (the middle of a stack,
    a tail), with the devices on them in turn.
    """
    gates = {device["nodes"][1] for device in devices if device["fet"]}
    free, own = set(outputs), []
    grown = True
    while grown:
        grown = False
        for device in devices:
            if device in own or not free & set(channel_nodes(device)):
                continue
            own.append(device)
            grown = True
            for node in channel_nodes(device):
                if node not in supplies and node not in gates and node not in ports:
                    free.add(node)
    if not own:
        raise MeasureError(f"no device drives {', '.join(outputs)}")
    held = sorted({node for device in own for node in device["nodes"]} - free - set(supplies))
    return own, sorted(free - set(outputs)), held


def top_name(node, path, cells, top_ports):
    """Top-level name of a node inside the instance path [(instance, cell), ...] below the deck's top."""
    maps = []
    parent_ports = top_ports
    for instance, cell in path:
        maps.append((instance, dict(zip(cells[cell]["ports"], parent_ports[instance]))))
        parent_ports = {words[0].lower(): [word for word in words[1:-1]]
                        for words in ([w for w in line.split() if "=" not in w] for line in cells[cell]["lines"])
                        if words[0].lower().startswith("x")}
    name = node
    for level in range(len(maps) - 1, -1, -1):
        instance, ports = maps[level]
        if name not in ports:
            return ".".join([entry[0] for entry in maps[:level + 1]] + [name])
        name = ports[name]
    return name


def divider_stages(netlist, circuit):
    """Every divider stage of the chain with its own devices and the nodes that hold it, by top-level name."""
    text = spice.read_netlist(netlist)
    with open(os.path.join(ROOT, "circuits", "rioma_top.spice")) as handle:
        text += "\n" + handle.read()
    cells = netlist_cells(text)
    top_ports = {}
    for line in circuit:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower() == "xsynth":
            top_ports["xsynth"] = words[1:-1]
    if "xsynth" not in top_ports:
        raise MeasureError("the dco bench's deck has no synthesizer")
    stages = []
    for name, (cell, instance, outputs) in DIVIDER_STAGES.items():
        if cell not in cells or "rioma_synth" not in cells:
            raise MeasureError(f"the netlist holds no {cell}")
        devices = cell_devices(cells, cell)
        own, free, held = stage_view(devices, outputs, cells[cell]["ports"])
        path = [("xsynth", "rioma_synth"), (instance, cell)]
        top = {node: top_name(node, path, cells, top_ports) for node in list(outputs) + held}
        stages.append(dict(name=name, devices=own, free=free, held=held, outputs=outputs, top=top))
    return stages


def stage_noise_lines(header, netlist, stages, values):
    """Each stage's own devices held at the moment its output crosses, with .noise on the held output's current."""
    lines = ["divider stage noise at the switching edges", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}"]
    for stage in stages:
        name = stage["name"]

        def local(node):
            return {"vdd": "vdd", "vss": "0"}.get(node, f"{name}_{node.replace('.', '_')}")

        lines += ["", f"* {name.upper()}"]
        for device in stage["devices"]:
            nodes = " ".join(local(node) for node in device["nodes"])
            lines.append(f"x{name}_{device['name'].replace('.', '_')} {nodes} {device['model']} "
                         + " ".join(device["parameters"]))
        for index, node in enumerate(stage["held"]):
            lines.append(f"vheld_{name}_{index} {local(node)} 0 dc {values[name][node]:.6g}")
        for index, node in enumerate(stage["outputs"]):
            lines.append(f"vsense_{name}_{index} {local(node)} {local(node)}_fixed dc 0")
            lines.append(f"vfix_{name}_{index} {local(node)}_fixed 0 dc {values[name][node]:.6g}"
                         + (" ac 1" if index == 0 else ""))
        if len(stage["outputs"]) == 1:
            lines.append(f"hsense_{name} sense_{name} 0 vsense_{name}_0 1")
        else:
            lines += [f"hsense_{name}_p sense_{name} middle_{name} vsense_{name}_0 0.5",
                      f"hsense_{name}_n middle_{name} 0 vsense_{name}_1 -0.5"]
    lines += ["", "* KLU has no noise analysis", ".options sparse", ".control", "set num_threads=1", "op"]
    for stage in stages:
        for index, _ in enumerate(stage["outputs"]):
            lines.append(f"print i(vsense_{stage['name']}_{index})")
    for stage in stages:
        name = stage["name"]
        lines += [f"noise v(sense_{name}) vfix_{name}_0 lin 1 {STAGE_NOISE_FREQUENCY:g} {STAGE_NOISE_FREQUENCY:g}",
                  f"echo stage {name}",
                  "print onoise_spectrum",
                  "destroy all"]
    lines += [".endc", ".end"]
    return lines


def stage_figures(text, stages):
    """Held current (A) and white noise current density (A^2/Hz, one-sided) of each stage, from its log."""
    blocks = re.split(r"^stage (\S+)\s*$", text, flags=re.MULTILINE)
    values = printed_values(blocks[0])
    found = {blocks[position]: printed_values(blocks[position + 1]) for position in range(1, len(blocks) - 1, 2)}
    result = {}
    for stage in stages:
        name = stage["name"]
        currents = [values.get(f"i(vsense_{name}_{index})") for index in range(len(stage["outputs"]))]
        density = found.get(name, {}).get("onoise_spectrum")
        if None in currents or density is None:
            raise MeasureError(f"the divider's noise deck gave no result for {name}")
        current = currents[0] if len(currents) == 1 else 0.5 * (currents[0] - currents[1])
        if not (math.isfinite(current) and math.isfinite(density)) or current == 0 or density <= 0:
            raise MeasureError(f"the divider's {name} has no current or noise at its edge")
        result[name] = dict(current_a=abs(current), density_a2_hz=density ** 2)
    return result


def edge_jitter(density, current, slope, swing):
    """rms shift of a crossing from white noise current on a node that a current slews.

    The noise integrates on the node for the time the current takes to slew half the swing,
    so the charge moves by sqrt(S T / 2) and the crossing by that over the current.
    """
    if current <= 0 or slope == 0 or swing <= 0 or density < 0:
        raise MeasureError("an edge needs a current, a slope and a swing")
    window = 0.5 * swing / abs(slope)
    return math.sqrt(density * window / 2) / current


def divider_noise(workdir, header, netlist, stages, time, waves, edges):
    """White jitter at fb from every divider stage's own devices at its switching edge."""
    values = {}
    for stage in stages:
        moment = edges[stage["name"]]["moment"]
        values[stage["name"]] = {node: float(np.interp(moment, time, waves[top])) if top != "0" else 0.0
                                 for node, top in stage["top"].items()}
    figures = stage_figures(run_deck(workdir, "divider_noise", stage_noise_lines(header, netlist, stages, values)),
                            stages)
    jitter = {}
    for stage in stages:
        name = stage["name"]
        edge = edges[name]
        jitter[name] = edge_jitter(figures[name]["density_a2_hz"], figures[name]["current_a"], edge["slope"],
                                   edge["swing"])
    return math.sqrt(sum(value ** 2 for value in jitter.values())), jitter, figures


# RECEIVER

def receiver_jitter(workdir, header, netlist):
    """Additive jitter of the receiver from the rx bench's own deck at this corner."""
    with open(os.path.join(ROOT, "benches", "rx.sp")) as handle:
        bench = handle.read().splitlines()
    lines = ["receiver noise for the noise budget", f".include {header}", f".include {netlist}",
             *spice.frontend_lines(netlist)]
    lines += [line for line in bench[1:] if not line.lower().startswith(".include circuits/")]
    return receiver_figures(run_deck(workdir, "rx_noise", lines))


def receiver_figures(text):
    values = printed_values(text)
    for name in ("jitter_fs", "jitter_fall_fs", "slope_v_per_ns", "delay_ps"):
        if name not in values or not math.isfinite(values[name]) or values[name] <= 0:
            raise MeasureError(f"the receiver deck gave no {name}")
    return values


# DETECTOR

def frontend_deck(title, header, netlist, data_sources):
    """The front end with the board sine at 800 mVpp and fb and fbb from the divider's own drivers."""
    if spice.subcircuit(spice.read_netlist(netlist), "tspc_div16_driver") is None:
        raise MeasureError("the netlist holds no tspc_div16_driver")
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        *spice.frontend_lines(netlist),
        "vdd vdd 0 {vdd}",
        "vdd_bias vdd_bias 0 {vdd}",
        "xbias vdd_bias ib_rx ib_spare_dco ib_spare_div vdd_bias 0 bias",
        "vref_p src_p 0 dc {vdd/2} ac 1 sin({vdd/2} 0.2 100meg)",
        "vref_n src_n 0 dc {vdd/2} sin({vdd/2} -0.2 100meg)",
        "rboard_p src_p refp 50",
        "rboard_n src_n refn 50",
        *data_sources,
        f"rd ds d_drive {DRIVER_SOURCE:g}",
        f"rdb dbs db_drive {DRIVER_SOURCE:g}",
        "xdrive_d d_drive d vdd 0 tspc_div16_driver",
        "xdrive_db db_drive db vdd 0 tspc_div16_driver",
        "cwire_d d 0 20f",
        "cwire_db db 0 20f",
        "xfront refp refn d db early ref ib_rx vdd 0 frontend",
        "cwire_ref ref 0 10f",
        "clogic_ref ref 0 5f",
        "clogic_early early 0 5f",
        ".options method=trap",
        "* a decision turns on a fraction of a picosecond, so steps follow a tight error bound",
        ".options reltol=1e-4 trtol=1",
        "* KLU has no noise analysis",
        ".options sparse",
    ]


PIN_AMPLITUDE = [  # the source amplitude that gives 800 mVpp across the terminated pins
    "op",
    "let half = v(vdd)/2",
    "set vcm = $&half",
    "let vp = $vcm + 0.05",
    "let vn = $vcm - 0.05",
    "alter vref_p dc = $&vp",
    "alter vref_n dc = $&vn",
    "op",
    "let amplitude = 0.02/(v(refp) - v(refn))",
    "let amplitude_n = -amplitude",
    "alter @vref_p[sin] = [ $vcm $&amplitude 100e6 ]",
    "alter @vref_n[sin] = [ $vcm $&amplitude_n 100e6 ]",
    "alter vref_p dc = $vcm",
    "alter vref_n dc = $vcm",
]


def data_edges(crossings, leads, skew, drive):
    """Driver inputs for d and db, so that fb rises its phase advance before each of ref's crossings at the d pin.

    skew runs from the true input's crossing to fb's. The inputs swing with the
    divider's second coupled pair, the complement crossing complement_delay after the true one.
    """
    true_ramp, complement_ramp = drive["true_ramp"], drive["complement_ramp"]
    points_d, points_db = ["0 {vdd}"], ["0 0"]
    for crossing, lead in zip(crossings, leads):
        fall = crossing - lead + skew - true_ramp / 2
        rise = fall + DETECTOR_PERIOD / 2
        points_d += [f"{fall:.12g} {{vdd}}", f"{fall + true_ramp:.12g} 0", f"{rise:.12g} 0",
                     f"{rise + true_ramp:.12g} {{vdd}}"]
        start = fall + true_ramp / 2 + drive["complement_delay"] - complement_ramp / 2
        points_db += [f"{start:.12g} 0", f"{start + complement_ramp:.12g} {{vdd}}",
                      f"{start + DETECTOR_PERIOD / 2:.12g} {{vdd}}",
                      f"{start + DETECTOR_PERIOD / 2 + complement_ramp:.12g} 0"]
    return [f"vd ds 0 pwl({' '.join(points_d)})", f"vdb dbs 0 pwl({' '.join(points_db)})"]


def detector_ramp_lines(header, netlist, crossings, leads, skew, drive, data_path, step, nodes):
    """The front end with fb stepping through phase advances on ref, one a reference cycle."""
    stop = crossings[len(leads) - 1] + DETECTOR_PERIOD / 2
    saved = " ".join(f"v({node})" for node in nodes)
    return frontend_deck("phase detector phase ramp", header, netlist,
                         data_edges(crossings, leads, skew, drive)) + [
        ".control",
        "set num_threads=1",
        *PIN_AMPLITUDE,
        f"save v(ref) v(d) v(ds) v(early) {saved}",
        f"tran {step:g} {stop + DETECTOR_PERIOD / 2:.6g} 0 {step:g}",
        f"wrdata {data_path} v(ref) v(d) v(ds) v(early) {saved}",
        ".endc",
        ".end",
    ]


def detector_decisions(time, waves, vdd, crossings):
    """Phase advance of fb over ref at the detector's pins, and early, for the cycle of each ref crossing.

    early is read where the logic takes it, at ref's falling edge, and is None
    where it is still between a quarter and three quarters of the supply there.
    """
    level = vdd / 2
    clocks = measure.crossings(time, waves["ref"], level, "rise")
    falls = measure.crossings(time, waves["ref"], level, "fall")
    datas = measure.crossings(time, waves["d"], level, "rise")
    rows = []
    for nominal in crossings:
        clock = clocks[np.abs(clocks - nominal) < DETECTOR_PERIOD / 4]
        data = datas[np.abs(datas - nominal) < DETECTOR_PERIOD / 4]
        if clock.size != 1 or data.size != 1:
            raise MeasureError(f"the ramp shows {clock.size} ref and {data.size} d edges near {nominal:.6g} s")
        fall = falls[(falls > clock[0]) & (falls < clock[0] + 0.75 * DETECTOR_PERIOD)]
        if fall.size != 1:
            raise MeasureError(f"ref does not fall once in the cycle after {clock[0]:.6g} s")
        sample = np.interp(fall[0], time, waves["early"])
        decision = None if level / 2 < sample < 1.5 * level else bool(sample > level)
        rows.append((clock[0] - data[0], decision))
    return rows


def detector_flip(rows):
    """The two pin leads between which early turns from 0 to 1; decisions must be monotonic.

    Undecided cycles are left out, and the turn lies between the decided cycles around them.
    """
    rows = sorted(row for row in rows if row[1] is not None)
    if not rows:
        raise MeasureError("the ramp has no decided cycle")
    early = np.array([decision for _, decision in rows])
    if early.all() or not early.any():
        raise MeasureError("the ramp never changes the detector's decision")
    flips = np.nonzero(early[1:] != early[:-1])[0]
    if flips.size != 1 or early[0]:
        raise MeasureError("the detector's decisions are not monotonic in fb's phase advance")
    return rows[flips[0]][0], rows[flips[0] + 1][0]


DETECTOR_STAGES = [  # output node, driving source, output rises with fb or ref
    ("dpb", "vd", False),
    ("dp", "vd", True),
    ("ckb", "vref_p", False),
    ("ck", "vref_p", True),
]


def detector_view(netlist):
    """Names of the detector's buffer outputs and of each one's own transistors in the netlist.

    The drawn front end is one flat subcircuit whose nets keep the schematic's names with the
    hierarchy joined by '_' (xpd/dpb is xpd_dpb); the schematic keeps bbpd as a subcircuit.
    Own transistors are the ones whose drain or source sits on the stage's output.
    """
    text = spice.read_netlist(netlist)
    flat = spice.subcircuit(text, "frontend")
    if flat is not None and any(" xpd_" in f" {line.lower()} " for line in flat):
        body, node_name, prefix = flat, "xpd_{}", "xfront"
    else:
        body, node_name, prefix = spice.subcircuit(text, "bbpd"), "{}", "xfront.xpd"
        if body is None:
            raise MeasureError("the netlist holds neither the drawn front end nor the detector")
    nodes, devices = {}, {}
    for node, _, _ in DETECTOR_STAGES:
        net = node_name.format(node)
        nodes[node] = f"xfront.xpd_{node}" if prefix == "xfront" else f"xfront.xpd.{node}"
        devices[node] = []
        for line in body:
            words = line.lower().split()
            if len(words) >= 6 and words[0].startswith("x") and re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", words[5]) \
                    and net in (words[1], words[3]):
                devices[node].append(f"{prefix}.{words[0]}")
        if not devices[node]:
            raise MeasureError(f"no transistor drives the detector's {node}")
    return nodes, devices


def detector_noise_lines(header, netlist, nodes):
    """Each input buffer stage held at its switching point in turn, with .noise at its output."""
    lines = frontend_deck("phase detector input buffer noise", header, netlist,
                          ["vd ds 0 dc {vdd} ac 1", "vdb dbs 0 dc 0"]) + [
        ".control",
        "set num_threads=1",
        "op",
        "let half = v(vdd)/2",
        "let top = v(vdd)",
        "set half = $&half",
        "set top = $&top",
        "let pin_low = $half - 0.1",
        "let pin_high = $half + 0.1",
        "set pin_low = $&pin_low",
        "set pin_high = $&pin_high",
    ]
    for node, source, rising in DETECTOR_STAGES:
        # fb's driver inverts its input, so the data stages follow the source the other way
        follows = rising != (source == "vd")
        high_side, low_side = ("high", "low") if follows else ("low", "high")
        # The data path is held by d's own source, the clock path by the pins through the receiver.
        low, high = ("0", "$top") if source == "vd" else ("$pin_low", "$pin_high")
        lines += [
            "alter vd dc = $top",
            "alter vref_p dc = $half",
            f"set low = {low}",
            f"set high = {high}",
            "repeat 40",
            "  let middle = ($low + $high)/2",
            "  set middle = $&middle",
            f"  alter {source} dc = $middle",
            "  op",
            f"  if v({nodes[node]}) > $half",
            f"    set {high_side} = $middle",
            "  else",
            f"    set {low_side} = $middle",
            "  end",
            "  destroy all",
            "end",
            "op",
            f"let held = v({nodes[node]}) - $half",
            f"echo stage {node}",
            "print held",
            f"noise v({nodes[node]}) {source} dec 20 1e4 1e11 1",
            "print all",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return lines


def stage_noise(text, devices):
    """Integrated output noise (V rms) of each buffer stage's own devices, from the noise deck's log."""
    blocks = re.split(r"^stage (\S+)\s*$", text, flags=re.MULTILINE)
    found = {}
    for position in range(1, len(blocks) - 1, 2):
        found[blocks[position]] = printed_values(blocks[position + 1])
    result = {}
    for node, _, _ in DETECTOR_STAGES:
        values = found.get(node)
        if values is None or "held" not in values or "onoise_total" not in values:
            raise MeasureError(f"the noise deck gave no result for the detector's {node}")
        if abs(values["held"]) > 0.01:
            raise MeasureError(f"the detector's {node} was not held at its switching point")
        own = re.compile("onoise_total\\.m\\.(" + "|".join(re.escape(name) for name in devices[node])
                         + ")\\.msky130_fd_pr__[np]fet_\\w+$")
        power = sum(value ** 2 for name, value in values.items() if own.match(name))
        if not power > 0 or not math.isfinite(power):
            raise MeasureError(f"no device noise at the detector's {node}")
        result[node] = math.sqrt(power)
    return result


def detector_timing(workdir, header, netlist, vdd, drive):
    """ref's crossings through the settling cycles, the skew from fb's driver input to the d pin and db's skew."""
    guess = DETECTOR_PERIOD + REF_DELAY_GUESS
    stop = guess + SETTLE_LEADS * DETECTOR_PERIOD + 2e-9
    data_path = fresh(os.path.join(workdir, "detector_timing.txt"))
    lines = frontend_deck("phase detector timing", header, netlist, data_edges([guess], [0.0], 0.0, drive)) + [
        ".control",
        "set num_threads=1",
        *PIN_AMPLITUDE,
        "save v(ref) v(d) v(ds) v(db)",
        f"tran {RAMP_STEP:g} {stop:.6g} 0 {RAMP_STEP:g}",
        f"wrdata {data_path} v(ref) v(d) v(ds) v(db)",
        ".endc",
        ".end",
    ]
    run_deck(workdir, "detector_timing", lines)
    time, waves = measure.read_wrdata(data_path, ["ref", "d", "ds", "db"])
    level = vdd / 2
    refs = measure.crossings(time, waves["ref"], level, "rise")
    refs = refs[refs > DETECTOR_PERIOD / 2]
    sources = measure.crossings(time, waves["ds"], level, "fall")
    pins = measure.crossings(time, waves["d"], level, "rise")
    complements = measure.crossings(time, waves["db"], level, "fall")
    if refs.size != SETTLE_LEADS + 1 or sources.size != 1 or pins.size != 1 or complements.size != 1:
        raise MeasureError(f"the timing run shows {refs.size} ref, {sources.size} source, {pins.size} d and "
                           f"{complements.size} db edges")
    return refs, float(sources[0] - pins[0]), float(complements[0] - pins[0])


def ramp_crossings(measured, count):
    """ref's crossings for count cycles: the measured ones, then whole periods after the last."""
    measured = np.asarray(measured, dtype=float)
    extra = measured[-1] + DETECTOR_PERIOD * np.arange(1, max(count - measured.size, 0) + 1)
    return np.concatenate([measured, extra])[:count]


def detector_ramp(workdir, name, header, netlist, vdd, crossings, leads, skew, drive, nodes):
    data_path = fresh(os.path.join(workdir, f"{name}.txt"))
    stages = [node for node, _, _ in DETECTOR_STAGES]
    run_deck(workdir, name, detector_ramp_lines(header, netlist, crossings, leads, skew, drive, data_path, RAMP_STEP,
                                                [nodes[node] for node in stages]))
    time, waves = measure.read_wrdata(data_path, ["ref", "d", "ds", "early"] + stages)
    rows = detector_decisions(time, waves, vdd, crossings)
    refs = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    ref_times = [float(refs[np.argmin(np.abs(refs - crossing))]) for crossing in crossings]
    return time, waves, rows, ref_times


def up_and_down(leads):
    """A ramp that climbs through leads and comes back down, each way after cycles RESET_LEAD outside them."""
    return np.concatenate([[np.min(leads) - RESET_LEAD] * SETTLE_LEADS, leads, [np.max(leads) + RESET_LEAD],
                           leads[::-1]])


def undecided_span(rows):
    """Span of the leads left undecided, widened by the fine step, or 0 where every cycle decided."""
    leads = [lead for lead, decision in rows if decision is None]
    return max(leads) - min(leads) + FINE_SPACING if leads else 0.0


def window_shift(parts):
    """-1 or +1 where every decision of a climbing or falling part is early or late, else 0."""
    shifts = set()
    for part in parts:
        decisions = [decision for _, decision in part if decision is not None]
        if all(decisions):
            shifts.add(-1)
        elif not any(decisions):
            shifts.add(1)
    if shifts == {-1, 1}:
        raise MeasureError("the detector's turns lie on both sides of the coarse window")
    return shifts.pop() if shifts else 0


def coarse_ramp(workdir, header, netlist, vdd, settling, skew, drive, nodes):
    """Coarse ramps from COARSE_LEADS, moved by the window's width while every decision falls on one side."""
    window = np.array(COARSE_LEADS)
    width = window[-1] - window[0]
    count = len(window)
    moved = 0
    for attempt in range(int(2 * COARSE_LIMIT / width) + 2):
        leads = up_and_down(window)
        crossings = ramp_crossings(settling, len(leads))
        name = "detector_coarse" + (f"_{attempt}" if attempt else "")
        _, _, rows, ref_times = detector_ramp(workdir, name, header, netlist, vdd, crossings, leads, skew, drive,
                                              nodes)
        parts = (rows[SETTLE_LEADS:SETTLE_LEADS + count], rows[SETTLE_LEADS + count + 1:])
        shift = window_shift(parts)
        if shift == 0:
            return parts, ref_times
        if shift == -moved:
            raise MeasureError("the detector's hysteresis is wider than the coarse window")
        moved = shift
        window = window + shift * width
        if window[0] > COARSE_LIMIT + 1e-15 or window[-1] < -COARSE_LIMIT - 1e-15:
            break
    raise MeasureError(f"the detector does not turn between {-COARSE_LIMIT * 1e12:g} and "
                       f"{COARSE_LIMIT * 1e12:g} ps of phase advance")


def drive_edges(time, waves, edge):
    """10 to 90 % ramps of the second coupled pair at fb's rising edge, the complement's delay and fbb's skew."""
    supply_low, supply_high = 0.0, float(np.max(waves["xsynth.xdiv16.second_true"]))
    ramps = {}
    crossings = {}
    for name, node, direction in (("true", "xsynth.xdiv16.second_true", "fall"),
                                  ("complement", "xsynth.xdiv16.second_comp", "rise")):
        signal = waves[node]
        span = supply_high - supply_low
        levels = (0.9, 0.1) if direction == "fall" else (0.1, 0.9)
        starts = measure.crossings(time, signal, supply_low + levels[0] * span, direction)
        stops = measure.crossings(time, signal, supply_low + levels[1] * span, direction)
        middles = measure.crossings(time, signal, supply_low + 0.5 * span, direction)
        starts, stops, middles = (values[(values > edge - 0.5e-9) & (values < edge)] for values in
                                  (starts, stops, middles))
        if starts.size != 1 or stops.size != 1 or middles.size != 1:
            raise MeasureError(f"no single {direction} of the second coupled pair's {name} side before fb's edge")
        ramps[name] = (stops[0] - starts[0]) / 0.8
        crossings[name] = middles[0]
    falls = measure.crossings(time, waves["fbb"], 0.5 * supply_high, "fall")
    falls = falls[np.abs(falls - edge) < 0.5e-9]
    if falls.size != 1:
        raise MeasureError("no single fall of fbb at fb's edge")
    return dict(true_ramp=float(ramps["true"]), complement_ramp=float(ramps["complement"]),
                complement_delay=float(crossings["complement"] - crossings["true"]),
                output_skew=float(falls[0] - edge))


def detector(workdir, header, netlist, vdd, drive):
    """Offset, hysteresis and input buffer jitter of the detector from phase ramps on the front end.

    ref comes from the receiver on the board sine, and fb and fbb from copies of the divider's
    drivers whose inputs swing as its second coupled pair does. Every ramp opens with cycles far
    from the decision point, because the first decision after the operating point follows the
    latch's initial state and the receiver takes over 100 ns to settle from it. Its edge drifts by
    up to 5 ps meanwhile (extracted, fast), so the coarse ramp is placed on the crossings of a
    timing run through the settling cycles. early turns at a larger phase advance of fb while the
    advance climbs than while it falls, so each ramp climbs and falls, and the gap is reported as
    hysteresis. ref settles by about 1 ps over its first cycles, so the fine ramp is placed on the
    coarse ramp's own ref crossings. A noiseless run shows no window of random decisions, so the
    aperture is given as the fine step that bounds it, or as the span of leads at which early has
    not settled when the logic takes it, where that is wider.
    """
    nodes, devices = detector_view(netlist)
    settling, skew, complement_skew = detector_timing(workdir, header, netlist, vdd, drive)
    # The copies' complement input moves so that db falls as far from d's rise as fbb does from fb's.
    drive = dict(drive, complement_delay=drive["complement_delay"] + drive["output_skew"] - complement_skew)
    coarse, ref_times = coarse_ramp(workdir, header, netlist, vdd, settling, skew, drive, nodes)
    centres = [0.5 * sum(detector_flip(part)) for part in coarse]
    offsets = FINE_SPACING * (np.arange(FINE_CYCLES) - (FINE_CYCLES - 1) / 2)
    leads = up_and_down(centres[0] + offsets)
    leads[-FINE_CYCLES:] = centres[1] + offsets[::-1]
    leads[:SETTLE_LEADS] = min(centres) + offsets[0] - RESET_LEAD
    leads[SETTLE_LEADS + FINE_CYCLES] = max(centres) + offsets[-1] + RESET_LEAD
    time, waves, rows, _ = detector_ramp(workdir, "detector_fine", header, netlist, vdd, ref_times[:len(leads)],
                                         leads, skew, drive, nodes)
    parts = (coarse[0] + rows[SETTLE_LEADS:SETTLE_LEADS + FINE_CYCLES],
             coarse[1] + rows[SETTLE_LEADS + FINE_CYCLES + 1:])
    climbing, falling = (0.5 * sum(detector_flip(part)) for part in parts)
    offset = 0.5 * (climbing + falling)
    aperture = max([FINE_SPACING] + [undecided_span(part) for part in parts])

    # own noise of each buffer stage over its own slope
    level = vdd / 2
    voltages = stage_noise(run_deck(workdir, "detector_noise", detector_noise_lines(header, netlist, nodes)), devices)
    variance = 0.0
    for node, _, rising in DETECTOR_STAGES:
        edge = "rise" if rising else "fall"
        edges = measure.crossings(time, waves[node], level, edge)
        if edges.size == 0:
            raise MeasureError(f"no edge at the detector's {node}")
        slope = abs(measure.slope_at(time, waves[node], level, edge, edges.size - 1))
        variance += (voltages[node] / slope) ** 2
    noise = math.sqrt(variance)
    return dict(detector_offset_s=offset, detector_noise_s=noise, detector_aperture_s=aperture,
                detector_hysteresis_s=climbing - falling, detector_drive=drive)


# CHARACTERISATION

def child_cpu():
    times = os.times()
    return times.children_user + times.children_system


class Costs:
    """CPU time of the characterisation's parts, in seconds of ngspice."""

    def __init__(self):
        self.parts = {}
        self.began = child_cpu()

    def add(self, part):
        now = child_cpu()
        self.parts[part] = self.parts.get(part, 0.0) + now - self.began
        self.began = now


def reference_name(f_ref):
    return f"{f_ref / 1e6:g}"


def dco_point(workdir, header, netlist, band, code, coil, label, costs, extra_saves=()):
    """ISF and phase noise by source of the DCO at one band and code."""
    inductance, resistance = coil
    circuit = circuit_lines(workdir, header, netlist, band, code)

    # operating point and kicks
    guess = start_lines(GUESS_AMPLITUDE, GUESS_COMMON, GUESS_FREQUENCY, inductance, resistance)
    frequency, amplitude, common = pre_run(workdir, circuit, guess, label)
    costs.add("pre_run")
    start = start_lines(amplitude, common, frequency, inductance, resistance)
    charge = KICK_FRACTION * amplitude / ((2 * np.pi * frequency) ** 2 * inductance)
    time, waves, kicks, width = kick_run(workdir, circuit, start, frequency, charge, extra_saves, label)
    costs.add("kick_run")
    tank = waves["outp"] - waves["outn"]
    first = kicks[0][0]
    settled = (time > first - 4 / frequency) & (time < first - width)
    amplitude = 0.5 * np.ptp(tank[settled])
    f0 = 1.0 / (np.median(np.diff(measure.window(measure.crossings(time, tank, 0.0, "rise"),
                                                   first - 5 / frequency, first))))
    q_max = amplitude / ((2 * np.pi * f0) ** 2 * inductance)
    isf = isf_from_run(time, tank, kicks, charge, q_max, width)

    # bias points of the last whole cycle before the kicks
    rises = measure.crossings(time, tank, 0.0, "rise")
    rise = rises[rises < first - width - isf["period_s"]][-1]
    bias_phases = 2 * np.pi * np.arange(PHASES) / PHASES
    bias_times = rise + isf["period_s"] * np.arange(PHASES) / PHASES
    bias_points = list(zip(np.interp(bias_times, time, waves["outp"]), np.interp(bias_times, time, waves["outn"])))
    frequencies = (LOW_FREQUENCY, f0)
    raw_paths = [fresh(os.path.join(workdir, f"tank_noise_{label}_{index}.raw")) for index in range(PHASES)]
    run_deck(workdir, f"tank_noise_{label}", noise_lines(circuit, bias_points, frequencies, raw_paths))
    costs.add("tank_noise")
    total, flicker = parse_noise(raw_paths, frequencies)
    terms = phase_noise_terms(isf["coefficients"], bias_phases, total, flicker, q_max)
    white = sum(term["white"] for term in terms.values())
    pink = sum(term["flicker"] for term in terms.values())
    if white <= 0:
        raise MeasureError("the tank sees no white noise")
    figures = dict(
        band=int(band),
        code=int(code),
        f0_hz=float(f0),
        amplitude_v=float(amplitude),
        q_max_c=float(q_max),
        isf_phases=isf["phases"].tolist(),
        isf=isf["isf"].tolist(),
        isf_mean=isf["isf_mean"],
        isf_rms=isf["isf_rms"],
        kick_fit_residual_s=isf["fit_residual_s"],
        dco_phase_noise=terms,
        dco_sources={group: ssb_dbc(term, REPORT_OFFSET) for group, term in terms.items()},
        dco_flicker_corner_hz=float(pink / white),
        dco_flicker_corners_hz={group: (term["flicker"] / term["white"] if term["white"] > 0 else 0.0)
                                for group, term in terms.items()},
        dco_cycle_jitter_s=white_jitter(terms, f0),
        noise_current_a2_hz={group: {"low": total[group][:, 0].tolist(), "carrier": total[group][:, 1].tolist(),
                                     "low_flicker": flicker[group][:, 0].tolist()} for group in GROUPS},
    )
    return figures, (circuit, time, waves, first)


def characterise(workdir, header, netlist, vdd, band, code, references=None):
    """Noise figures of every block at one corner, in SI units, with the DCO at each reference's setting.

    references maps each reference frequency (Hz) to the band and fine code that the loop locks
    in there, and band and code serve NOMINAL_REFERENCE where it is not given. by_reference holds
    the DCO's figures at each setting under its frequency in MHz ("97.5", "100", "102.5"), and the
    top-level DCO keys are NOMINAL_REFERENCE's. dco_cycle_jitter_s is over 10 ns at every setting.
    Every figure is an estimate from simulated sensitivities and device noise.
    detector_offset_s is the phase advance of fb on ref at the detector's pins at which
    early turns, the mean of a climbing and a falling ramp; early is 1 above it.
    divider_delay_s runs from the tank's zero crossing that clocks the divider
    to the last rising edge of fb in the kick run. dco_phase_noise holds S_phi(f) = white / f^2 +
    flicker / f^3 (rad^2/Hz, one-sided) for each source group.
    """
    try:
        return characterise_blocks(workdir, header, netlist, vdd, band, code, references)
    except (IndexError, KeyError, OSError, ValueError, ZeroDivisionError, FloatingPointError) as error:
        raise MeasureError(f"noise characterisation failed: {type(error).__name__}: {error}") from error


def characterise_blocks(workdir, header, netlist, vdd, band, code, references=None):
    costs = Costs()
    began = costs.began
    os.makedirs(workdir, exist_ok=True)
    coil = coil_values(netlist)
    points = dict(references or {})
    points.setdefault(NOMINAL_REFERENCE, (band, code))

    # DCO at each reference's setting, the divider's nodes kept at the nominal one
    by_reference = {}
    nominal = None
    for f_ref in sorted(points):
        point_band, point_code = points[f_ref]
        name = reference_name(f_ref)
        saves = ()
        if f_ref == NOMINAL_REFERENCE:
            stages = divider_stages(netlist, circuit_lines(workdir, header, netlist, point_band, point_code))
            saves = divider_saves(stages)
        figures, run = dco_point(workdir, header, netlist, point_band, point_code, coil, name, costs, saves)
        by_reference[name] = dict(f_ref_hz=float(f_ref), **figures)
        if f_ref == NOMINAL_REFERENCE:
            nominal = run

    # divider
    _, time, waves, first = nominal
    delay, edges = divider_timing(time, waves, first)
    divider_jitter, stage_jitter, stage_figures = divider_noise(workdir, header, netlist, stages, time, waves, edges)
    costs.add("divider_noise")
    drive = drive_edges(time, waves, edges["fb"]["moment"])

    receiver = receiver_jitter(workdir, header, netlist)
    costs.add("rx_noise")
    result = dict(by_reference[reference_name(NOMINAL_REFERENCE)])
    result.update(
        by_reference=by_reference,
        rx_jitter_s=receiver["jitter_fs"] * 1e-15,
        rx_delay_s=receiver["delay_ps"] * 1e-12,
        divider_delay_s=delay,
        divider_jitter_s=divider_jitter,
        divider_stage_delays_s={name: edge["delay"] for name, edge in edges.items()},
        divider_stage_jitter_s=stage_jitter,
        divider_stage_currents_a={name: value["current_a"] for name, value in stage_figures.items()},
        divider_drive=drive,
    )
    result.update(detector(workdir, header, netlist, vdd, drive))
    costs.add("detector")
    check_finite(result)
    result["cpu_s"] = child_cpu() - began
    result["cpu_by_part_s"] = costs.parts
    print(f"noise characterisation took {result['cpu_s']:.0f} s of CPU: "
          + ", ".join(f"{part} {value:.0f} s" for part, value in costs.parts.items()), file=sys.stderr)
    return result


def check_finite(values, name=""):
    """Fail on any number that is not finite, in nested dicts and lists."""
    if isinstance(values, dict):
        for key, value in values.items():
            check_finite(value, f"{name} {key}".strip())
    elif isinstance(values, (list, tuple)):
        for value in values:
            check_finite(value, name)
    elif isinstance(values, float) and not math.isfinite(values) and "dco_sources" not in name.split():
        raise MeasureError(f"{name} is not finite")


def main():
    import argparse
    import json

    parser = argparse.ArgumentParser()
    parser.add_argument("band", type=int)
    parser.add_argument("code", type=int)
    parser.add_argument("--reference", nargs=3, action="append", default=[], metavar=("F_REF_HZ", "BAND", "CODE"),
                        help="another reference frequency and the band and code that the loop locks in there")
    parser.add_argument("--json")
    arguments = parser.parse_args()
    try:
        references = {float(f_ref): (int(band), int(code)) for f_ref, band, code in arguments.reference}
        header, netlist, workdir, vdd = measure.signoff_environment()
        result = characterise(os.path.join(workdir, "noise"), header, netlist, vdd, arguments.band, arguments.code,
                              references)
    except (MeasureError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    if arguments.json:
        with open(arguments.json, "w") as handle:
            json.dump(result, handle, indent=1)
    for name, value in result.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
    for group, level in result["dco_sources"].items():
        print(f"dco_{group}_dbc_hz = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
