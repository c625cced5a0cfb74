# Temperature drift in tracking

## What failed

A band holds about 95 MHz of fine range, while the DCO moves by about 129 MHz between the -40 °C and 125 °C tables at the locked code. A locked die that drifts over temperature therefore brings the integrator to a rail. In loop_tb, a slow drift from the cold to the hot table (model's plant, seed 11) brought the integrator to the rail twice, and each time lock was lost and the band search restarted. Two 128-cycle windows counted fb edges outside 256 ± 2, the worst 263.

## Cause

The only band walk in tracking was taken at a rail before lock. After lock a rail was a loss of lock, which restarted the search.

## Fix

In tracking, the band steps by one toward relief when the integer part of the integrator comes within 32 LSB of either rail. The integrator is loaded with the code shifted by the band step in LSB, estimated from the trim count, and the loop re-acquires and runs the ladder without the search. The timeout restarts at every lock, so that walks during a long drift do not add up to it. The drift case now takes four walks from band 9 to band 5 without a search and gets lock back within 6.17 µs of each walk.
