# Preset file argument through d_cosim

## What failed

The smoke deck named the preset file for the logic as `+preset=tests/cases/cosim_preset.hex` in the sim_args of the d_cosim model. ngspice stopped while reading the netlist with `Undefined parameter [tests]`.

With a file name that did not exist, the logic stopped at `$fatal` but ngspice ran on to the end, with every logic pin low and an exit status of zero.

## Cause

ngspice treats the text after `=` on a `.model` line as a parameter expression, even inside a quoted string.

d_cosim cannot end ngspice. When the Verilog simulation finishes, its outputs simply hold.

## Fix

- The shell reads the plusarg `+preset:PATH` and falls back to preset.hex in the working folder.
- The shell raises its output preset_loaded only after 16 known words were read and written. The smoke deck checks that pin, and fails on it when the file is missing, which tests/test_rtl.py runs as a case of its own.
