# The DCO sweep reads some settings before the tank has settled

## What failed

A sweep of the dco bench's 41 settings with 7.5 ns waits, run to find how far the bench's wait could be cut, showed that the bench's own 3.5 ns wait and 2 ns window leave frequencies up to 0.93 LSB (tt), 3.5 LSB (slow) and 0.29 LSB (fast) from settled (dco bench, schematic, commit 60e1603). The worst settings are at fine 0 just after the full-scale fine step of an odd band. The model bench's table and the loop bench's short runs use the same sweep, and so do the DCO tables in tests/cases that the logic bench reads.

## Cause

The tank's frequency follows its amplitude, which settles with a time constant of 1.2 to 1.8 ns after a code step. A band step that switches MIM units off has a second, slower tail, because the plates of those units recover through their small hold-down devices (failure note "DCO frequency crept for 10 ns after a band change"). At slow the step from band 8 to band 7 is still 1.4 LSB from settled after 7.5 ns.

## Fix

Not made yet. A longer wait doubles the sweep's cost, which CI cannot carry with today's varactor count. The DCO's fine bank and tail are redesigned for temperature (an amplitude loop on the tail and varactor states that hold still), and the sweep's settling is measured again on that DCO with benches/dco_settling.py before its wait is chosen. The errors are small against the rows the sweep serves (the band overlap and the range rows have margins of several MHz), and the loop's trim measures the fine gain on the running loop, so no row is known to be affected. The item stays on the pending list as dco_sweep_settling.
