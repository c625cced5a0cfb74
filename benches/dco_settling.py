import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco  # noqa: E402
import dco_table  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

LONG_SETTLE = 7.5e-9
LONG_WINDOW = 1.5e-9
FIT_WINDOW = 1e-9
TOLERANCE_LSB = 0.1


def small_steps():
    """The dco bench's settings in small steps of one band at a fixed fine code or of 64 fine codes.

    The one exception is the step from band 7 fine 192 to band 8 fine 0.
    """
    settings = [(band, 0) for band in range(7)] + [(7, 0), (7, 64), (7, 128), (7, 192)]
    settings += [(band, 0) for band in range(8, 15)] + [(15, fine) for fine in dco.PROFILE_CODES]
    settings += [(band, dco.FINE_FULL) for band in range(14, -1, -1)] + [(0, 192), (0, 128), (0, 64)]
    return settings


def long_sweep(run, workdir):
    """Sweep the circuit of a dco bench run in small steps with long waits; returns the waveform file."""
    spice_folder = os.environ.get("SPICE_USERINIT_DIR") or os.path.join(run, "..", "..", "..", "spice")
    if not os.path.exists(os.path.join(spice_folder, ".spiceinit")):
        raise MeasureError(f"no .spiceinit of the signoff run in {spice_folder}")
    os.environ["SPICE_USERINIT_DIR"] = os.path.abspath(spice_folder)
    os.makedirs(workdir, exist_ok=True)
    deck_path = os.path.join(workdir, "dco_settling.sp")
    data_path = os.path.join(workdir, "dco_settling.txt")
    if os.path.exists(data_path):
        os.remove(data_path)
    dco.write_deck(deck_path, small_steps(), os.path.join(run, "header.spice"), os.path.join(run, "cells.spice"),
                   LONG_SETTLE, LONG_WINDOW, data_path)
    spice.run_ngspice(deck_path, os.path.join(workdir, "dco_settling.log"))
    return data_path


def settled(data_path, settings, settle=LONG_SETTLE, window=LONG_WINDOW):
    """Per setting the frequency of the last window, its drift from the window before and the wait to settle.

    The wait is to within TOLERANCE_LSB of band 7's fine LSB for fits of FIT_WINDOW,
    or None when the setting does not settle that far in its slot.
    """
    time, columns = measure.read_wrdata(data_path, ["tank", "supply", "core", "headroom"])
    tank = columns["tank"]
    slot = settle + window
    final, drift = {}, {}
    for index, setting in enumerate(settings):
        stop = dco.START + (index + 1) * slot
        final[setting] = dco.window_frequency(time, tank, stop - window, stop, minimum_cycles=3)
        earlier = dco.window_frequency(time, tank, stop - 2 * window, stop - window, minimum_cycles=3)
        drift[setting] = earlier - final[setting]
    lsb = dco.fine_step(final, dco.MIDDLE_BAND)

    waits = {}
    for index, setting in enumerate(settings):
        change = dco.START + index * slot
        try:
            waits[setting] = dco.settling_time(time, tank, change, change + slot, final[setting],
                                               TOLERANCE_LSB * lsb, FIT_WINDOW)
        except MeasureError:
            waits[setting] = None
    return final, drift, waits, lsb


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder of the dco bench, holding header.spice, cells.spice and dco_table.csv")
    parser.add_argument("out", help="folder for the long sweep's deck, log, waveform and table")
    arguments = parser.parse_args()
    try:
        bench = {(band, fine): frequency for band, fine, frequency in
                 dco_table.read_table(os.path.join(arguments.run, "dco_table.csv"))}
        settings = small_steps()
        settled_hz, drift, waits, lsb = settled(long_sweep(arguments.run, arguments.out), settings)
    except MeasureError as error:
        print(f"dco_settling: {error}", file=sys.stderr)
        return 1

    rows = []
    for index, setting in enumerate(settings):
        before = settings[index - 1] if index else None
        wait = waits[setting]
        rows.append([setting[0], setting[1], "" if before is None else f"{before[0]} {before[1]}",
                     f"{bench[setting]:.1f}", f"{settled_hz[setting]:.1f}",
                     f"{(bench[setting] - settled_hz[setting]) / lsb:.3f}", f"{drift[setting] / lsb:.3f}",
                     "" if wait is None else f"{wait * 1e9:.2f}"])
    with open(os.path.join(arguments.out, "dco_settling.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "after", "bench_hz", "settled_hz", "bench_error_lsb", "drift_lsb",
                         "wait_ns"])
        writer.writerows(rows)
    for row in rows:
        print(f"band {row[0]:2d} fine {row[1]:3d} after {row[2]:>6}  bench {float(row[3]) / 1e9:.6f}"
              f"  settled {float(row[4]) / 1e9:.6f} GHz  error {float(row[5]):+.2f}  drift {float(row[6]):+.2f} LSB"
              f"  wait {row[7] or 'over 9'} ns")
    worst = max(abs(float(row[5])) for row in rows)
    print(f"lsb_khz = {lsb / 1e3:.1f}")
    print(f"bench_error_max_lsb = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
