# Model bench crashed on a loop that never locks

## What failed

With band bits 1 and 3 crossed in the DCO (the planted fault band_bits_crossed), the model's cold start at 97.5 MHz never locked. The lock run ended on its `$fatal`, and the model bench stopped with an error instead of printing a lock figure, after it had already spent about 4 CPU-minutes on the noise characterisation.

## Cause

The bench treated every model run that did not end with DONE as a broken run, and a cold start that runs to its cycle limit without lock ends that way. The lock runs also came only after the noise characterisation, although the logic's band search and walks need nothing but the DCO table.

## Fix

- A cold start without noise now runs at each reference frequency right after the DCO table. A run whose only fault is `no lock` at the cycle limit gives no lock time instead of an error.
- When a reference never locks, the bench prints lock_us at the run's limit (8192 reference cycles, 84.02 µs at 97.5 MHz) and stops, because the tracking scenarios mean nothing without lock. The cold starts with noise take the same path.
- A model run that dies for any other reason still fails the bench.

The faulted bench now prints lock_us = 84.02, 84.02 and 81.92 µs at tt, slow and fast in 2.9 to 4.3 CPU-minutes a corner (signoff sim, model bench, schematic blocks and extracted front end, patched copy). On the clean design the three added cold starts take 0.33 s of CPU each at tt, and every figure of the model bench at tt is unchanged (lock_us = 13.0157 µs and the rest, signoff sim before and after the change).
