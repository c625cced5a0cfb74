import csv
import os
import resource
import sys
import time as clock

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# SIMULATION SETTINGS
TRAN_OPTIONS = ".options method=trap klu"
MAX_STEP = 6.25e-12
START = 5e-9
SETTLE = 3.5e-9
WINDOW = 2e-9
EDGE = 50e-12
CODE_SOURCE_OHMS = 1000
MINIMUM_SWING = 0.3

# The fine code dithered at ck_sd's rate, DCO/8, and read on one period of the dither. The study
# follows band 7's code 128, so that none of its readings is the first after the 64-code step.
# The window ends a quarter period from the nearest toggles and DITHER_GUARD before the next
# setting, so that no pair of crossings that its ends are interpolated between spans a change.
DITHER_BAND = 7
DITHER_PERIOD = 8 / 3.2e9    # s, eight DCO cycles near band 7's mid-code
DITHER_WINDOW = DITHER_PERIOD
DITHER_GUARD = 0.5e-9
DITHER_STUDY = [(DITHER_BAND, 129), (DITHER_BAND, (128, 129)), (DITHER_BAND, 128),
                (DITHER_BAND, (127, 128)), (DITHER_BAND, 127)]

BANDS = range(16)
FINE_FULL = 255
PROFILE_BANDS = (0, 7, 15)
PROFILE_CODES = (0, 64, 128, 192, 255)
MIDDLE_BAND = 7

TAIL_DEVICES = ["xmtail", "xmpdiode"] + [f"xmtailseg{bit}" for bit in range(4)]
FINE_UNITS = 15
FINE_UNIT_LSB = 16
FINE_BITS = 4
CODE_PINS = ([f"band{bit}" for bit in range(4)] + [f"fine_t{unit}" for unit in range(FINE_UNITS)]
             + [f"fine_b{bit}" for bit in range(FINE_BITS)])


# The entry cell sky130_fd_sc_hd__clkinv_16 is written as its 24 PMOS and 16 NMOS merged with m,
# which takes 38 devices out of every step. The merge is exact because the bench draws no mismatch.
ENTRY = ["xentry_p entry_out ser_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=24",
         "xentry_n entry_out ser_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16"]


# The clock tree's first cell, sky130_fd_sc_hd__clkbuf_8, merged in the same way: two input
# inverters and eight output inverters, its output left open.
SD_CLOCK_BUFFER = [".subckt sd_clock_buffer in vdd vss",
                   "xinput_p middle in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2",
                   "xinput_n middle in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2",
                   "xoutput_p out middle vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=8",
                   "xoutput_n out middle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8",
                   ".ends sd_clock_buffer"]


# CODES

def code_levels(band, fine):
    """Logic level of every code pin for a band and a fine code."""
    if not 0 <= band <= 15 or not 0 <= fine <= FINE_FULL:
        raise MeasureError(f"code out of range: band {band}, fine {fine}")
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    units = fine // FINE_UNIT_LSB
    levels.update({f"fine_t{unit}": int(unit < units) for unit in range(FINE_UNITS)})
    levels.update({f"fine_b{bit}": (fine >> bit) & 1 for bit in range(FINE_BITS)})
    return levels


def bench_settings():
    """Every band at fine 0 and full scale, with the fine profile in three bands.

    Odd bands run their fine codes downward, so a band change keeps the fine
    code and the amplitude moves little.
    """
    settings = []
    for band in BANDS:
        codes = PROFILE_CODES if band in PROFILE_BANDS else (0, FINE_FULL)
        if band % 2:
            codes = codes[::-1]
        settings.extend((band, fine) for fine in codes)
    return settings


def sweep_settings():
    """The bench's settings with the dither study after band 7's code 128."""
    settings = bench_settings()
    place = settings.index((DITHER_BAND, 128)) + 1
    return settings[:place] + DITHER_STUDY + settings[place:]


def dithered(fine):
    return isinstance(fine, tuple)


# DECK

def code_events(settings, settle, window):
    """(time, band, fine) of every code change: each slot's start, and a dither's toggles.

    A dither holds its second code from a quarter period into its window to
    three quarters, and so on every half period through the slot.
    """
    slot = settle + window
    half = DITHER_PERIOD / 2
    events = []
    for index, (band, fine) in enumerate(settings):
        begin = START + index * slot
        if not dithered(fine):
            events.append((begin, band, fine))
            continue
        if len(fine) != 2:
            raise MeasureError(f"a dither alternates two codes, not {fine}")
        toggle = dither_window(index, settle, window)[0] + half / 2
        first = int(np.floor((begin - toggle) / half)) + 1
        events.append((begin, band, fine[first % 2]))
        for step in range(first, first + int(np.ceil(slot / half)) + 1):
            moment = toggle + step * half
            if begin < moment < begin + slot:
                events.append((moment, band, fine[(step + 1) % 2]))
    return events


def pwl(events):
    """PWL points of (time, value) events; each change ends at its time after a ramp of EDGE."""
    points = [f"0 {events[0][1]}"]
    for (_, before), (change, value) in zip(events, events[1:]):
        if value == before:
            continue
        points.append(f"{change - EDGE:.6g} {before}")
        points.append(f"{change:.6g} {value}")
    return " ".join(points)


def write_deck(path, settings, header, netlist, settle, window, data_path):
    slot = settle + window
    stop = START + slot * len(settings)
    lines = [
        "dco sweep on the running oscillator",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'circuits', 'rioma_top.spice')}",
        "",
        "* SUPPLY AND BIAS",
        "vsupply vdd 0 {vdd}",
        "xbias vdd ib_rx ib_dco ib_div vdd 0 bias",
        "",
        "* SYNTHESIZER",
        "xsynth outp outn fb fbb ck_sd ser_clk " + " ".join(CODE_PINS) + " ib_dco ib_div vdd 0 rioma_synth",
        "cwire_fb fb 0 20f",
        "cwire_fbb fbb 0 20f",
        "cdetector_fb fb 0 5f",
        "cdetector_fbb fbb 0 5f",
        "",
        "* SIGMA-DELTA CLOCK TREE",
        *SD_CLOCK_BUFFER,
        "cwire_ck_sd ck_sd 0 30f",
        "xsd_clock ck_sd vdd 0 sd_clock_buffer",
        "",
        "* SERIALIZER CLOCK ENTRY",
        "cwire_ser ser_clk 0 20f",
        *ENTRY,
        "cload entry_out 0 60f",
        "",
        "* CODE SOURCES",
    ]
    events = code_events(settings, settle, window)
    for pin in CODE_PINS:
        values = [(time, "{vdd}" if code_levels(band, fine)[pin] else "0") for time, band, fine in events]
        lines.append(f"vcode_{pin} drive_{pin} 0 pwl({pwl(values)})")
        lines.append(f"rcode_{pin} drive_{pin} {pin} {CODE_SOURCE_OHMS}")
    currents = [f"@m.xsynth.xdco.{device}.msky130_fd_pr__pfet_01v8_lvt[id]" for device in TAIL_DEVICES]
    lines += [
        "",
        ".save v(outp) v(outn) v(vdd) v(xsynth.xdco.tail) i(vsupply) " + " ".join(currents),
        ".ic v(outp)=1.0 v(outn)=0.6",
        TRAN_OPTIONS,
        f".tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "rusage traniter tranpoints accept rejected trantime",
        "let tank = v(outp) - v(outn)",
        "let supply = -i(vsupply)",
        "let core = " + " + ".join(currents),
        "let headroom = v(vdd) - v(xsynth.xdco.tail)",
        f"wrdata {data_path} tank supply core headroom",
        ".endc",
        ".end",
    ]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")
    return stop


# MEASUREMENTS

def window_frequency(time, signal, start, stop, minimum_cycles=4):
    """Frequency from a straight-line fit of the rising and of the falling zero crossings."""
    slopes = []
    for edge in ("rise", "fall"):
        edges = measure.window(measure.crossings(time, signal, 0.0, edge), start, stop)
        if edges.size < minimum_cycles + 1:
            raise MeasureError(f"only {edges.size} {edge} crossings between {start:.4g} and {stop:.4g} s")
        periods = np.diff(edges)
        if np.max(periods) > 1.5 * np.min(periods):
            raise MeasureError(f"uneven periods between {start:.4g} and {stop:.4g} s")
        index = np.arange(edges.size)
        slopes.append(np.polyfit(index, edges, 1)[0])
    return 2.0 / (slopes[0] + slopes[1])


def mean_frequency(time, signal, start, stop):
    """Mean frequency over a window from the tank's phase at its two ends.

    The phase is counted in zero crossings and interpolated between the two
    around each end, for rising and for falling crossings, and the two means
    are averaged. A line fit weighs the periods in the middle of its window
    more than those at its ends, so it would not give a dithered tank's mean.
    """
    if not stop > start:
        raise MeasureError(f"empty window from {start:.6g} to {stop:.6g} s")
    means = []
    for edge in ("rise", "fall"):
        edges = measure.crossings(time, signal, 0.0, edge)
        first = np.searchsorted(edges, start, side="right") - 1
        last = np.searchsorted(edges, stop, side="left")
        if first < 0 or last >= edges.size or last - first < 3:
            raise MeasureError(f"too few {edge} crossings around {start:.4g} to {stop:.4g} s")
        periods = np.diff(edges[first:last + 1])
        if np.max(periods) > 1.5 * np.min(periods):
            raise MeasureError(f"uneven periods between {start:.4g} and {stop:.4g} s")
        phases = np.interp([start, stop], edges[first:last + 1], np.arange(first, last + 1))
        means.append((phases[1] - phases[0]) / (stop - start))
    return float(np.mean(means))


def dither_window(index, settle, window):
    """Start and stop of the dither window in a setting's slot, which ends DITHER_GUARD before the next."""
    stop = START + (index + 1) * (settle + window) - DITHER_GUARD
    start = stop - DITHER_WINDOW
    if start < START + index * (settle + window) + DITHER_PERIOD / 2:
        raise MeasureError(f"a slot of {settle + window:.3g} s holds no dither window")
    return start, stop


def averaged(settings):
    """Indices of the settings read on a dither window: every dither and the codes that it alternates."""
    pairs = {(band, code) for band, fine in settings if dithered(fine) for code in fine}
    return {index for index, setting in enumerate(settings) if dithered(setting[1]) or setting in pairs}


def dither_error(rows):
    """Largest |f_dither - (f_a + f_b)/2| over the dithered settings, in LSB of |f_a - f_b|.

    rows hold band, fine and mean_hz; fine is a code or a pair of codes. A
    static code read more than once counts by its last reading, as in the table.
    """
    static, pairs = {}, []
    for row in rows:
        value = row.get("mean_hz")
        if value is None:
            continue
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"bad mean frequency {value} at band {row['band']} fine {row['fine']}")
        if dithered(row["fine"]):
            pairs.append(row)
        else:
            static[(row["band"], row["fine"])] = value
    if not pairs:
        raise MeasureError("no dithered setting")
    errors = []
    for row in pairs:
        band, (first, second) = row["band"], row["fine"]
        if (band, first) not in static or (band, second) not in static:
            raise MeasureError(f"band {band} lacks a static reading of {first} or {second}")
        high, low = static[(band, min(first, second))], static[(band, max(first, second))]
        if not high > low:
            raise MeasureError(f"fine code does not lower the frequency from {first} to {second} in band {band}")
        errors.append(abs(row["mean_hz"] - (high + low) / 2) / (high - low))
    return max(errors)


def settling_time(time, signal, change, stop, final, tolerance, window):
    """Wait after a code change from which every window fit up to stop stays within tolerance of final.

    The windows start at each rising zero crossing after change and last window
    seconds. A tank still outside tolerance in the last window fails.
    """
    if not np.isfinite(final) or final <= 0 or tolerance <= 0 or window <= 0:
        raise MeasureError(f"bad reference {final} Hz, tolerance {tolerance} Hz or window {window} s")
    starts = measure.window(measure.crossings(time, signal, 0.0, "rise"), change, stop - window)
    if starts.size == 0:
        raise MeasureError(f"no window of {window:.3g} s fits between {change:.4g} and {stop:.4g} s")
    errors = np.array([abs(window_frequency(time, signal, start, start + window, minimum_cycles=1) - final)
                       for start in starts])
    if errors[-1] > tolerance:
        raise MeasureError(f"still {errors[-1]:.4g} Hz from {final:.6g} Hz at {stop:.4g} s")
    outside = np.nonzero(errors > tolerance)[0]
    first = starts[outside[-1] + 1] if outside.size else starts[0]
    return first - change


def band_overlaps(table):
    """Overlap of each band's fine range with the next band's, in percent of the first.

    table maps (band, fine) to frequency and must hold fine 0 and full scale of
    every band. The range of band b is [f(b, 255), f(b, 0)]; a negative overlap
    is a gap.
    """
    overlaps = []
    for band in BANDS:
        for fine in (0, FINE_FULL):
            if (band, fine) not in table:
                raise MeasureError(f"no frequency for band {band} fine {fine}")
            value = table[(band, fine)]
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"bad frequency {value} for band {band} fine {fine}")
    for band in BANDS[:-1]:
        high, low = table[(band, 0)], table[(band, FINE_FULL)]
        next_high, next_low = table[(band + 1, 0)], table[(band + 1, FINE_FULL)]
        if high <= low or next_high <= next_low:
            raise MeasureError(f"fine code does not lower the frequency in band {band} or {band + 1}")
        shared = min(high, next_high) - max(low, next_low)
        overlaps.append(100.0 * shared / (high - low))
    return overlaps


def fine_step(table, band):
    """Mean frequency step per fine LSB in a band, from a straight-line fit over its codes."""
    codes = sorted(fine for other, fine in table if other == band)
    if len(codes) < 2:
        raise MeasureError(f"band {band} has fewer than two fine codes")
    values = [table[(band, code)] for code in codes]
    return -np.polyfit(codes, values, 1)[0]


def analyse(data_path, settings, settle, window):
    time, columns = measure.read_wrdata(data_path, ["tank", "supply", "core", "headroom"])
    slot = settle + window
    means = averaged(settings)
    results = []
    for index, (band, fine) in enumerate(settings):
        start = START + index * slot + settle
        stop = start + window
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"no samples in the window of band {band} fine {fine}")
        swing = np.ptp(columns["tank"][inside])
        if swing < MINIMUM_SWING:
            raise MeasureError(f"oscillator is not running at band {band} fine {fine} ({swing:.3g} Vpp)")
        mean = None
        if index in means:
            mean = mean_frequency(time, columns["tank"], *dither_window(index, settle, window))
        frequency = mean if dithered(fine) else window_frequency(time, columns["tank"], start, stop)
        samples = time[inside]
        span = samples[-1] - samples[0]
        supply = np.trapezoid(columns["supply"][inside], samples) / span
        core = np.trapezoid(columns["core"][inside], samples) / span
        if not 0 < core < supply:
            raise MeasureError(f"DCO current {core:.3g} A against {supply:.3g} A from the supply")
        results.append(dict(band=band, fine=fine, f_hz=frequency, mean_hz=mean, swing_vpp=swing, supply_a=supply,
                            core_a=core, headroom_v=float(np.min(columns["headroom"][inside]))))
    return results


# SWEEP

def sweep(settings, workdir, header, netlist, settle=SETTLE, window=WINDOW, details=None):
    """Step the codes on one running oscillator and return (band, fine, f_hz) for each setting."""
    os.makedirs(workdir, exist_ok=True)
    deck_path = os.path.join(workdir, "dco_sweep.sp")
    data_path = os.path.join(workdir, "dco_sweep.txt")
    if os.path.exists(data_path):
        os.remove(data_path)
    write_deck(deck_path, settings, header, netlist, settle, window, data_path)
    spice.run_ngspice(deck_path, os.path.join(workdir, "dco_sweep.log"))
    results = analyse(data_path, settings, settle, window)
    if details is not None:
        details.extend(results)
    return [(row["band"], row["fine"], row["f_hz"]) for row in results]


def main():
    try:
        header, netlist, workdir, vdd = measure.signoff_environment()
    except MeasureError as error:
        print(f"dco bench: {error}", file=sys.stderr)
        return 1

    began = clock.time()
    details = []
    try:
        rows = sweep(sweep_settings(), workdir, header, netlist, details=details)
        table = {(band, fine): frequency for band, fine, frequency in rows if not dithered(fine)}
        overlaps = band_overlaps(table)
        lsb = {band: fine_step(table, band) for band in PROFILE_BANDS}
        steps = [table[(band, 0)] - table[(band + 1, 0)] for band in BANDS[:-1]]
        dither = dither_error(details)
    except MeasureError as error:
        print(f"dco bench: {error}", file=sys.stderr)
        return 1

    # The table keeps the bench's own settings, so the study's extra codes do not reach the model.
    with open(os.path.join(workdir, "dco_table.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "f_hz"])
        for band, fine in bench_settings():
            writer.writerow([band, fine, f"{table[(band, fine)]:.1f}"])

    for row in details:
        code = "/".join(str(fine) for fine in row["fine"]) if dithered(row["fine"]) else str(row["fine"])
        mean = "" if row["mean_hz"] is None else f"  mean {row['mean_hz'] / 1e9:.7f} GHz"
        print(f"band {row['band']:2d} fine {code:>7}  {row['f_hz'] / 1e9:.6f} GHz{mean}"
              f"  {row['swing_vpp']:.3f} Vpp  dco {1e3 * row['core_a'] * vdd:.2f} mW"
              f"  all {1e3 * row['supply_a'] * vdd:.2f} mW"
              f"  tail {1e3 * row['headroom_v']:.0f} mV", file=sys.stderr)
    for band in PROFILE_BANDS:
        codes = [table[(band, code)] for code in PROFILE_CODES]
        local = [(codes[i] - codes[i + 1]) / (PROFILE_CODES[i + 1] - PROFILE_CODES[i]) / 1e6
                 for i in range(len(codes) - 1)]
        print(f"band {band} fine step {lsb[band] / 1e6:.4f} MHz, by quarter "
              + " ".join(f"{step:.4f}" for step in local), file=sys.stderr)
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"run time {clock.time() - began:.0f} s, CPU time {cpu / 60:.2f} minutes", file=sys.stderr)

    print(f"fmin_ghz = {table[(15, FINE_FULL)] / 1e9:.5f}")
    print(f"fmax_ghz = {table[(0, 0)] / 1e9:.5f}")
    print(f"overlap_min_pct = {min(overlaps):.2f}")
    print(f"fine_lsb_mhz = {lsb[MIDDLE_BAND] / 1e6:.4f}")
    print(f"band_step_mhz = {np.mean(steps) / 1e6:.2f}")
    print(f"swing_min_vpp = {min(row['swing_vpp'] for row in details):.3f}")
    print(f"swing_max_vpp = {max(row['swing_vpp'] for row in details):.3f}")
    print(f"dco_power_max_mw = {1e3 * vdd * max(row['core_a'] for row in details):.2f}")
    print(f"tail_min_mv = {1e3 * min(row['headroom_v'] for row in details):.0f}")
    print(f"dither_error_lsb = {dither:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
