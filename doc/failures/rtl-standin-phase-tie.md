# Detector ties in the stand-in loop

## What failed

The stand-in loop asserts that its ideal detector agrees with the sign of the phase error it computes. The first tracking run, started with no phase error and the exact preset level of 128.3, failed that assertion on 93 of 4000 cycles. The errors on those cycles were below 1e-8 ps.

## Cause

With the exact preset and the ten-cycle pattern of the sigma-delta for a fraction of 0.3, the phase came back to exactly zero every ten cycles. The fb edges are placed at the simulator's time precision of 1 fs, so on those cycles fb and ref coincided and the detector saw a tie.

## Fix

The assertion now ignores errors within 1 fs, the time precision, and the tracking run starts 3 ps off, so that the loop's own steps keep it away from exact ties.
