# Cold start stuck with unknown codes

## What failed

With the logic's start-up sequence in place, a cold start in the model never locked. The band stayed X for all 8192 cycles, the sequencer walked through the search into acquisition with every code unknown, and the code assertion fired on every cycle.

## Cause

The model declared en and reg_reset_n with an initial value of 0. A value in a declaration makes no event, so `negedge en` and `negedge reg_reset_n` never happened, and the registers with an asynchronous reset held X. Preset runs had hidden this, because they write every register that they use before en rises.

## Fix

Both resets are now declared without a value and driven from X to 0 at time 0, which is a falling edge. The same cold start at 100 MHz on the tt table, noiseless, now locks in band 7 after 1256 cycles.
