# A code override released after lock left the loop unlocked in TRACK

## What failed

A code override held for 10 µs after lock and released in tracking (loop_tb, model plant with the dco bench tables, 100 MHz, seed 11, on the logic of commit 5ae696e):

| override code | tt | slow | fast |
|---|---|---|---|
| the locked code | relock 4.82 µs | relock 4.82 µs | relock 4.82 µs |
| 40 LSB from the locked code | never | never | never |

The failing runs went REACQUIRE, LADDER and TRACK after the release and stayed in TRACK with lock low and cal_fail low to the end of the 60 µs watch. A release in REACQUIRE or the ladder with code 127 at tt ended in FAIL.

## Cause

A release in REACQUIRE, the ladder or tracking loaded the override code and ran REACQUIRE: 32 cycles at β = 32 LSB and α = 2 LSB. The phase had run free under the override, up to half a reference period, and those cycles were spent slewing it, so the integrator left REACQUIRE 30 to 45 LSB from the target, which the ladder and the tracking gear cannot pull. The way back from TRACK without lock, acquisition again after two windows, needs the flag that only a run after lock sets, and the timeout had stopped at the first lock, so nothing took the loop back to acquisition.

## Fix

- A release in acquisition, the trim, REACQUIRE, the ladder or tracking acquires again from the override code in its band with the pull-in gear, and the trim, the ladder and tracking follow. The timeout runs again from the release.
- A release in the search repeats the step's wait and count, whose count ran on under the override.
- The sequencer's hold lasts through the release cycle, so no event of the held state comes with the release.

On the mended logic the six tracking cases relock 8.80 to 11.99 µs after the release, the slow case 40 LSB away after a walk to band 4, and releases in each start-up state at tt with code 127 relock 8.96 to 12.27 µs after it, with cal_fail low in all (loop_tb, seed 11).
