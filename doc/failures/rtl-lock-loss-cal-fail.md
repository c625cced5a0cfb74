# A lost lock in tracking ended in cal_fail

## What failed

After lock, a DCO step of 5 LSB, a reference step of +0.07 % or a reference phase step of 100 ps dropped lock and never brought it back. The logic bench's recovery cases (model, tt, 100 MHz, seed 11) showed a phase error of 5 ns, no search, the band unchanged, and cal_fail 41.3 µs after the disturbance in all nine of them, on the logic of commit 8028e2c. A DCO step of 1 LSB and a phase step of 20 ps still recovered.

## Cause

A run of 32 equal decisions dropped the loop into the ladder at β = 1 LSB and α = β/16. The ladder's five 24-cycle steps move the integrator by at most about 2.7 LSB, and the tracking gear's α of about 2·10^-4 LSB a cycle needs thousands of cycles for the rest, so lock never returned. The timeout, cleared only at lock, kept running after the drop and raised cal_fail at 4096 cycles. A rail in tracking before lock also raised cal_fail.

## Fix

- The timeout runs only from enable or a restarted search until the first lock, so it never ends a loop that has locked.
- A run holds the return gear (β = 1 LSB, α = 1/8 LSB) while it still slews, then steps down the ladder.
- A run of 200 decisions in the return gear, or two windows in tracking without lock, start acquisition again in the same band, followed by the trim and the ladder.
- A rail in tracking where no walk is allowed restarts the search instead of raising cal_fail.

The nine recovery cases now relock with cal_fail low throughout (doc/logic.md gives each case's figures).
