# Correction slope 24 % short at tt

**What failed.** In the first ten transistor cycles at tt the one proportional correction inside the cycles, from code 80 to code 85 right after the 20 ps reference step, changed the fb period by 4.22 ps against 5.56 ps expected from the local fine gain (1.112 ps a LSB). Its ratio of 0.76 failed the 20 % slope check, although the tank ran at 3200.620 MHz at code 80 and at 3198.837 MHz at code 85 in the same run, which is 0.357 MHz a LSB and within 0.3 % of the short DCO runs.

**Cause.** Two effects of the measurement, not of the DCO.

- A code change reaches the tank about 0.1 ns after the ref edge, while the fb edge that opens the period left the tank one divider delay earlier (about 0.6 ns, of which the bench's wrapped figure of 286 ps is the part within one DCO period). The fb period right after a change therefore carries only about 93 % of it, and the rest moves into the next period.
- The period that spans the reference step came out 0.99 ps longer than the tank's own period. The detector and the receiver disturb the fb crossing at the detector's input by an amount that follows the relative timing of ref and fb, and the step moves that timing by 20 ps.

**Fix.** The slope of each correction is now taken from the oscillator itself: thirty-two times the tank period, fitted to its zero crossings from 3 ns after each ref edge to the next, so that the code has settled and neither fb nor ref takes part. The sign of each correction, and the change of the fb period two edges after its decision, are still checked at the detector's inputs. The same tank period of the first, held cycle gives the lock level against which the preset is checked. The correction at tt now comes out at 1.002 of the local fine gain.
