# Acquisition slipping cycles after the band search

## What failed

On the bench's early minimal plant, with a table fitted to the dco bench's end figures at slow, the cold start at 100 MHz failed. The band search ended 1.9 % above the target at mid-scale, about 250 LSB away. In the acquisition gear the phase wrapped every 60 to 80 cycles, the integrator swung between codes 134 and 206, and after 250 cycles it was neither settled nor near a rail, so no band walk followed.

Around the model's plant, in the case whose target lies above band 0 at fine 0, the same slipping kept the integrator away from the rail, and cal_fail came only from the 4096-cycle timeout.

## Cause

A bang-bang loop pulls in quickly only while its proportional step exceeds the frequency error. The search resolves 25 MHz and leaves up to a band step of error, which is 100 to 140 LSB, and β was 32 LSB.

## Fix

- The first 64 cycles of every acquisition run a pull-in gear of β = 60 LSB and α = 4 LSB, the largest β that the 6.18 gain format holds.
- The fb edges of the last 64 acquisition cycles are counted. More than 2 edges off 128 starts a walk in the direction of the count, whatever the integrator shows.

The slow cold starts now lock in 12.98 to 16.04 µs, and the target above band 0 raises cal_fail on the walk off band 0, 586 cycles after release.
