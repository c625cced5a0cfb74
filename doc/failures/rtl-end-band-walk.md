# Reachable target walking off an end band

## What failed

In loop_tb (model's plant, tt table, seed 11), a reference at the frequency of code 230 in band 15 (91.63 MHz) and one at code 25 in band 0 (110.89 MHz) both raised cal_fail without lock, although each target lies inside its band's fine range.

## Cause

Acquisition walks when the mean code lies more than 80 LSB from mid-scale. In an end band there is no band to walk to, so the walk became a calibration failure for any target above 208 or below 48.

## Fix

In band 0 and band 15 the mean code walks off only within 8 LSB of its rail. A bad fb count still walks, and so still raises cal_fail in an end band. Both cases now lock in their end band, in 14.16 µs and 11.29 µs.

A target at code 15 of band 0 (111.03 MHz) still raised cal_fail with that rule. The pull-in from mid-scale held the integrator at the bottom rail for most of the acquisition, and the mean code of its last 128 cycles was 1. A walk off an end band is now taken only when a second acquisition, which starts where the first ended, also calls for it. That case locks in 13.53 µs, and a target beyond band 0 raises cal_fail after two acquisitions instead of one.
