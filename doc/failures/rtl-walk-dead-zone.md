# Walk back between two bands at slow

## What failed

After the output buffer's input load changed, the model bench at slow (ss, 1.71 V, 125 °C) no longer locked at 102.5 MHz. Its short DCO table has band 1 at 3301.9 MHz and band 2 at 3259.3 MHz at code 128, a band step of 42.7 MHz or about 159 LSB in the model's plant, and the 3.28 GHz target lies near code 207 of band 1 and code 45 of band 2. In the quiet cold start the search chose band 1. The pull-in from mid-scale first ran to code 0, then held the integrator at code 255 for 38 cycles of the mean's window, so the mean lay above 208 and the band walked up. In band 2 the acquisition gear limit-cycled between codes 10 and 78 with a mean of 44, below 48, so the walk back was called for, and the sequencer raised cal_fail. lock_us printed the run's limit of 79.9 µs.

## Cause

Acquisition walks on a mean code more than 80 LSB from mid-scale, and a walk that reverses the previous one raised cal_fail. When the band step comes near or above 160 LSB, a target can sit where both neighbours call for a walk, so the rule failed although either band reaches the target well inside its fine range. At slow the band step in the upper bands is 147 to 164 LSB, so this is a dead zone of the rule and not of the DCO.

## Fix

A walk that would reverse the previous one in acquisition is refused, and the present band is kept for the trim, when the fb count of the acquisition is good and the mean code lies at least 8 LSB from both rails. A reversal with the mean code within 8 LSB of a rail, or with a bad count, still raises cal_fail, because then the target falls between the two bands. A code left near a rail is moved later by the tracking walk.

The logic bench case "target between bands 1 and 2 at slow, 102.5 MHz" (loop_tb, the model bench's short slow table in tests/cases/dco_table_slow_short.csv, reference phase set to 4.6 ns as acquisition starts) raised cal_fail before the fix. With it the loop walks once to band 2, keeps it and locks in 15.14 µs with the held code at 45.

The model bench at slow (`signoff sim signoff/rioma.toml model --corner slow`, schematic DCO table) then locked at every reference. The quiet cold starts locked in 12.99, 12.87 and 15.15 µs at 97.5, 100 and 102.5 MHz, the last after the walk to band 2, and the cold starts with noise in 13.05, 12.82 and 12.49 µs.
