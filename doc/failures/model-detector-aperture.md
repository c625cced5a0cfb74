# Detector aperture read as a random window

## What failed

The first model bench run with the measured blocks at tt gave a detector gain of 0.14 a ps in the fitted loop, against 0.86 a ps from the phase error's rms of 0.93 ps, and a tracking bandwidth of 0.16 MHz at 97.5 MHz.

## Cause

The blocks report the detector's aperture as 3.62 ps. Of that, 3.12 ps is the hysteresis of its output latch, which keeps its last decision through weak inputs, and 0.5 ps is the step of the ramp that measured it. The plant made every decision inside the aperture a coin toss, so in tracking, where the error stays within about ±1 ps, the detector gave almost no information.

## Fix

The plant has a hysteresis of its own: a decision turns only once the input, with the offset and noise, is half the hysteresis past zero on the other side. The bench passes the blocks' hysteresis there, and the blocks now give the aperture apart from it (0.5 ps, the ramp's step). The plant testbench checks that an early decision holds through a 1 ps lag inside 4 ps of hysteresis and turns at 3 ps.

With the hysteresis in place the loop no longer tracks at tt: the tracking gear moves the phase 0.05 ps a cycle, so crossing 3.12 ps of hysteresis takes more than 60 equal decisions, past the 32 that signal loss of lock. At 100 MHz the loop stayed in lock for 8000 cycles with 2.0 ps of hysteresis and lost it with 3.12 ps. This is open on the detector and the tracking gear.
