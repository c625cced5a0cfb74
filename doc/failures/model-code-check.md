# Code assertion fired on valid codes

## What failed

The model's assertion on the bank codes fired on every cycle of a step run, reporting band 0111, fine_t 000000001111111 and fine_b 1100, which is a valid code.

## Cause

`$isunknown({band, fine_t, fine_b})` returned 1 in Icarus 13 for that concatenation of known nets. The same call on each vector alone returned 0.

## Fix

The check uses the reduction `^{band, fine_t, fine_b} === 1'bx`, which is X exactly when a bit is X or Z, and tests the thermometer word by adding one and checking for a power of two.
