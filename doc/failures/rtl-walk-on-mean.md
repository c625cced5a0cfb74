# Band walk missed on the hot table

## What failed

A cold start on the hot table (tt, 1.8 V, 125 °C) at 97.5 MHz, run around the model's plant, locked only after 19.70 µs, 0.3 µs inside the specification's limit. The first acquisition in band 6 ended with the integrator at code 168 and no walk. The trim then held code 228, its phase steps clipped at code 255, and the loop reached the top rail in tracking before it walked to band 7 and started again.

## Cause

The target lay beyond code 255 in band 6, so the loop slipped cycles through the acquisition and the integrator ended wherever the last slip left it. The walk was judged on that integrator, while the mean bank code of the last 128 cycles (228) showed the target above the walk threshold of 208. The fb count, at 129 against 128, was within its margin.

## Fix

The walk at the end of acquisition is judged on the mean bank code of the last 128 cycles, the same figure that the trim holds. The case now walks to band 7 after the first acquisition and locks in 15.65 µs. Cold starts on the cold and hot tables were added to loop_tb at all three reference frequencies.
