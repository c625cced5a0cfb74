#!/usr/bin/env python3
"""Sum the extracted wiring capacitance on the front end's nets."""

import argparse
import re
import sys
from collections import defaultdict

DETECTOR = ["outp", "outm", "x1", "x2", "s", "set", "reset", "q", "qb", "ck", "ckb",
            "dp", "dn", "dpb", "dnb", "idle", "qtop", "qbtop", "early"]
RECEIVER = ["ref", "n3", "n1", "n2"]
PAIRS = [("outp", "outm"), ("x1", "x2"), ("set", "reset"), ("q", "qb"), ("dp", "dn"),
         ("dpb", "dnb"), ("qtop", "qbtop"), ("early", "idle"), ("n1", "n2")]

# Nets of the detector and the receiver as Magic names them in the flat netlist
PREFIX = {name: "xpd_" + name for name in DETECTOR if name != "early"}
PREFIX.update({"early": "early", "ref": "ref", "n3": "xrx_n3", "n1": "xrx_n1", "n2": "xrx_n2"})


class NetlistError(Exception):
    pass


def wiring(text):
    """Sum of the wiring capacitors (Cw...) touching each net, in fF."""
    totals = defaultdict(float)
    found = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("CW"):
            continue
        if len(words) != 4:
            raise NetlistError(f"line {number}: cannot read '{line}'")
        try:
            value = float(words[3]) * 1e15
        except ValueError:
            raise NetlistError(f"line {number}: cannot read '{words[3]}'") from None
        for net in set(words[1:3]):
            totals[net] += value
        found = True
    if not found:
        raise NetlistError("no wiring capacitors in the netlist")
    return dict(totals)


def figures(totals, names):
    result = {}
    for name in names:
        net = PREFIX.get(name, name)
        if net not in totals:
            raise NetlistError(f"net {net} carries no wiring capacitance")
        result[name] = totals[net]
    return result


def mismatch(first, second):
    """Difference of a pair over the larger of the two, in percent."""
    return 100.0 * abs(first - second) / max(first, second)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/layout/frontend_extracted.spice")
    arguments = parser.parse_args()
    try:
        with open(arguments.netlist) as handle:
            values = figures(wiring(handle.read()), DETECTOR + RECEIVER)
    except (OSError, NetlistError) as error:
        print(f"net_capacitance: {error}", file=sys.stderr)
        return 1

    print(f"# wiring capacitance from {arguments.netlist}")
    for name, value in values.items():
        print(f"{name:8s} {value:7.2f} fF")
    for first, second in PAIRS:
        print(f"{first}/{second:6s} {mismatch(values[first], values[second]):5.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
