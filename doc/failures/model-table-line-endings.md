# Plant refused the model bench's own table

## What failed

The plant stopped with "does not begin with band,fine,f_hz" on the table that the model bench had just written, although the file's first line was exactly that header.

## Cause

Python's csv writer ends each line with a carriage return and a line feed. The plant strips line ends before it compares the header, but Icarus 13 does not read the `\r` escape in a string literal, so the carriage return stayed on the line.

## Fix

The plant strips line feeds, carriage returns and spaces by their character codes (10, 13 and 32). The tables that benches/dco_table.py writes begin with a comment line, so lines that start with `#` are skipped as well. The plant testbench writes its table with such a comment line, and tests/test_model.py loads tests/cases/dco_table_tt.csv.
