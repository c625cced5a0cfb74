# Reachable target walking off an end band

## What failed

In loop_tb (model's plant, tt table, seed 11), a reference at the frequency of code 230 in band 15 (91.63 MHz) and one at code 25 in band 0 (110.89 MHz) both raised cal_fail without lock, although each target lies inside its band's fine range.

## Cause

Acquisition walks when the mean code lies more than 80 LSB from mid-scale. In an end band there is no band to walk to, so the walk became a calibration failure for any target above 208 or below 48.

## Fix

In band 0 and band 15 the mean code walks off only within 8 LSB of its rail. A bad fb count still walks, and so still raises cal_fail in an end band. Both cases now lock in their end band, in 14.16 µs and 11.29 µs.
