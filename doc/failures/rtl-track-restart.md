# Band search restarted by a small phase hit

## What failed

In loop_tb (model's plant, dco bench tables, seed 11), a reference step of 20 ps applied 300 cycles after lock on the tt table at 100 MHz made the logic restart the band search. The loop was without a valid clock for 12.25 µs, the phase error reached 4.9 ns, and one 128-cycle window counted 262 fb edges. A 0.2 LSB step of the DCO on the cold table did the same, with 14.68 µs to relock and a window of 251 edges.

## Cause

Loss of lock on 32 equal decisions restarted the whole sequence. In tracking, 32 equal decisions move the phase by only about 1.65 ps, so any hit of a few picoseconds or a frequency step above the tracking β (about 0.04 LSB) ended in a restart, although the loop alone would have recovered without a slip.

## Fix

A run of 32 equal decisions now only drops lock and takes the loop back into the gear ladder at β = 1 LSB and α = β/16, without the search or the trim. Lock returns through the usual two windows. The search restarts only on a window count outside 256 ± 2 or on an integrator rail. Both cases now get lock back without a search, in 4.12 µs after the reference step and 4.11 µs after the DCO step, with every window at 256 ± 1 edges.
