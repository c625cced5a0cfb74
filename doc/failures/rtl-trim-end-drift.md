# Trim ending off the lock point

## What failed

With the trim's end checked on every cold start of loop_tb (model's plant, dco bench tables, seed 11), slow at 100 MHz ended the trim 27.9 ps from the lock point and fast at 102.5 MHz 18.7 ps, against 20 ps.

## Cause

The phase steps after the trim assume that the held code matches the reference. The mean code of the last 64 acquisition cycles was up to 2 LSB off, so the phase drifted by about 1.9 ps a cycle, and each step of the binary sequence waits three cycles for its decision. From the 4 LSB step on, the drift outran the steps. In one run a decision near zero was also flipped by the detector's noise, and the binary steps that followed added up to less than the step that went wrong.

## Fix

- The held code is the mean over the last 128 acquisition cycles, which halves its error.
- The steps are 16, 10, 6, 4, 2 and 1 LSB, and the first three are each smaller than the sum of the ones after them.

Over seeds 1, 2, 3 and 11 the nine cold starts and the trim from code 220 now end the trim within 11.4 ps of the lock point.
