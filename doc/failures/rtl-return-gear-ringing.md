# The return gear rang and handed a wrong integrator to the ladder

## What failed

The first return gear held β = 1 LSB and α = 1/8 LSB for one 24-cycle ladder step. After a 5 LSB DCO step the integrator swung from 201.6 to 189.5 LSB and back over about 2000 cycles, with the phase error at ±300 ps, and the ladder stepped down in the middle of a swing. The loop entered tracking with the integrator 0.8 to 2.5 LSB away from the reference, drifted by about 1 ps a cycle and acquired again after two windows. Every DCO step from 5 to 100 LSB, and a 100 ps phase step, went that way and relocked only after 14 to 18 µs (scratch copy of the logic bench, model, tt).

## Cause

With α/β = 1/8 and the integral path two cycles behind the proportional one, a frequency step larger than β slews the integrator far past its target before the phase turns, and the bang-bang proportional path damps the swing only by 2β a half period. A fixed step length cannot tell a settled loop from one in the middle of a swing.

## Fix

The return gear is held for another step while early flips fewer than 6 times in a step, for at most 32 steps. A loop that limit-cycles flips every two to four cycles, while a slewing or ringing one flips once or twice a step. α stays at 1/8 LSB, which slews a 5 LSB step back without a slip. A run of 200 in the return gear acquires again at once, because it means a frequency error that the gear cannot take up without cycle slips.

Variants of α (1/8 to 1/64), of the most steps (8 to 64) and of the run that acquires again (96 to 200, or none) were run on the same cases. With the chosen settings, and the proportional and integral paths of the final logic, a 100 ps phase step relocks in 5.6 µs without acquisition and a 5 LSB step in 8.4 µs, while 30 and 100 LSB steps acquire again and relock in 11.2 to 23.3 µs (logic bench, model, tt).
