#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted flat netlist into one instance with m.

Magic writes every finger as a device of its own, which made the extracted front end about nine
times slower to simulate than its schematic. Each merged instance takes the mean junction area and
perimeter of its fingers, drain and source sides kept apart, so every node keeps its junction charge.
"""

import argparse
import re
import sys
from collections import OrderedDict

JUNCTION = ("ad", "pd", "as", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def parse_parameters(words, line_number):
    parameters = OrderedDict()
    for word in words:
        match = re.fullmatch(r"([a-z]+)=([-+0-9.eE]+)", word)
        if not match:
            raise NetlistError(f"line {line_number}: cannot read '{word}'")
        parameters[match.group(1)] = float(match.group(2))
    return parameters


def is_transistor(model):
    return re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model) is not None


def merge(text):
    """The netlist with parallel transistor fingers merged; raises NetlistError on a line it can't read."""
    lines = text.splitlines()
    subckts = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [number for number, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1 or ends[0] < subckts[0]:
        raise NetlistError("the netlist must hold exactly one subcircuit")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's flat netlist")

    groups = OrderedDict()
    body = []
    for number in range(subckts[0] + 1, ends[0]):
        line = lines[number]
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(("line", line))
            continue
        kind = words[0][0].upper()
        if kind == "X" and len(words) >= 6 and is_transistor(words[5]):
            drain, gate, source, bulk, model = words[1:6]
            parameters = parse_parameters(words[6:], number + 1)
            for name in ("w", "l") + JUNCTION:
                if name not in parameters:
                    raise NetlistError(f"line {number + 1}: transistor without {name}")
            if parameters.get("m", 1.0) != 1.0 or parameters.get("nf", 1.0) != 1.0:
                raise NetlistError(f"line {number + 1}: a finger with m or nf is not expected")
            channel = tuple(sorted((drain, source)))
            key = (model, gate, bulk, channel, parameters["w"], parameters["l"])
            if key not in groups:
                groups[key] = []
                body.append(("group", key))
            if drain != channel[0]:
                parameters = OrderedDict((SWAPPED.get(name, name), value) for name, value in parameters.items())
            groups[key].append(parameters)
        elif kind in "XCR":
            body.append(("line", line))
        else:
            raise NetlistError(f"line {number + 1}: unexpected element '{words[0]}'")

    merged = lines[:subckts[0] + 1]
    for index, (kind, item) in enumerate(body):
        if kind == "line":
            merged.append(item)
            continue
        model, gate, bulk, channel, width, length = item
        fingers = groups[item]
        count = len(fingers)
        junction = " ".join(f"{name}={sum(finger[name] for finger in fingers) / count:.6g}" for name in JUNCTION)
        merged.append(f"XM{index} {channel[0]} {gate} {channel[1]} {bulk} {model} {junction} "
                      f"w={width:g} l={length:g} m={count}")
    merged += lines[ends[0]:]
    return "\n".join(merged) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    try:
        with open(arguments.source) as handle:
            text = handle.read()
        result = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(arguments.target, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
