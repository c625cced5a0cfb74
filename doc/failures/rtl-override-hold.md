# Code override running the loop behind it

## What failed

In ctrl_tb, a code override held for 5000 cycles during acquisition left the integrator at the top rail, and the timeout raised cal_fail.

## Cause

The override only replaced the code on the banks. The integrator, the sequencer and the timeout went on with decisions that the overridden code made, so the loop was wound up or failed when the override was released.

## Fix

Under a code override the integrator, the sequencer and the timeout hold, and lock drops. On release the banks keep the override code for two more cycles while the integrator is loaded with it, and the loop acquires again from that code. A release after the trim first went to REACQUIRE, which left the loop unlocked in TRACK (doc/failures/rtl-override-release.md).
