# Trim from a high code counted against the wrong code

## What failed

On the bench's early minimal plant, with a table fitted to the dco bench's end figures at tt, the trim case at a locked code of 220 (band 7, band override) counted n = 100 against 71.8 expected from the plant's fine gain, and the trim ended 288 ps from the lock point.

## Cause

Acquisition started at mid-scale, 92 LSB below the target. The integrator overshot to the rail and was still settling when the mean code was taken, which gave a held code of 237. The offset of 64 LSB from 237 is only 47 LSB from the code that matches the reference, and during the phase steps at the end of the trim the held code let the phase drift by about 19 ps a cycle.

## Fix

Under a band override, acquisition starts from the INTEGRAL register instead of mid-scale, so that a known code needs no pull-in. Around the model's plant with the tt table of the dco bench run, the case starts at 212 and holds 219, counts 67 against 67.7 and ends the trim 6.7 ps from the lock point.
