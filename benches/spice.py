"""ngspice batch runs and their log checks, shared by the Rioma benches."""

import os
import re
import subprocess

from measure import MeasureError

FAILURES = (r"^Error", r"error:", r"doAnalyses: TRAN", r"Timestep too small", r"singular matrix")
COSIM_FAILURES = FAILURES + (r"fatal",)
REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->[-+0-9.eE]+\) in Icarus Shim VPI")


# LOG CHECKS

def check_plain(text):
    """Fail on any line that reports an ngspice error."""
    for pattern in FAILURES:
        if re.search(pattern, text, re.IGNORECASE | re.MULTILINE):
            raise MeasureError(f"ngspice reported a failure ({pattern})")


def check_cosim(text, setup_end):
    """Fail on any ngspice error but the Icarus shim's time reversals before setup_end.

    The shim cannot step back when ngspice rejects a time step. Before setup_end only the
    shell's own register writes run and no pin of the logic has moved, so a reversal there
    changes nothing. Anywhere later it could move a decision, so it fails the run.
    """
    for line in text.splitlines():
        reversal = REVERSAL.search(line)
        if reversal:
            if float(reversal.group(1)) > setup_end:
                raise MeasureError(f"the logic's time went backwards late in the run: {line.strip()}")
            continue
        for pattern in COSIM_FAILURES:
            if re.search(pattern, line, re.IGNORECASE):
                raise MeasureError(f"ngspice reported a failure: {line.strip()}")


# RUNNER

def run_ngspice(deck_path, log_path, check=check_plain):
    """Run a deck in batch from its own folder, keep its log and check it."""
    try:
        result = subprocess.run(["ngspice", "-b", deck_path], capture_output=True, text=True,
                                cwd=os.path.dirname(os.path.abspath(deck_path)))
    except FileNotFoundError as error:
        raise MeasureError(f"ngspice is missing: {error}") from error
    with open(log_path, "w") as log:
        log.write(result.stdout)
        log.write(result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log_path}")
    try:
        check(result.stdout + result.stderr)
    except MeasureError as error:
        raise MeasureError(f"{error}, see {log_path}") from error


# FRONT END

def subcircuit(text, name):
    """Lines of a subcircuit's body in a netlist's text, or None when it is not there."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            for stop in range(start + 1, len(lines)):
                if lines[stop].lower().startswith(".ends"):
                    return lines[start + 1:stop]
            raise MeasureError(f"subcircuit {name} has no .ends")
    return None


def read_netlist(netlist):
    try:
        with open(netlist) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the netlist: {error}") from error


def frontend_lines(netlist):
    """The front end's schematic include, unless the netlist already holds the block, drawn or not."""
    if subcircuit(read_netlist(netlist), "frontend") is not None:
        return []
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return [f".include {os.path.join(root, 'circuits', 'frontend.spice')}"]
