# Drawn detector decided 13 to 26 ps late

**What failed.** The first drawn front end gave a detector that never turned early low within the bbpd bench's ramp (fb 12 ps behind ref to 15 ps ahead), so no hysteresis or sign figure was measured. A sweep on the same extraction found the turning point between 20 and 30 ps of fb lag at tt. The compact redraw of the detector brought it to 13 to 18 ps of lag at tt, 21 to 26 ps at slow and 7 to 12 ps at fast (direct ngspice runs on the extraction), still outside the ramp and far outside the ±5 ps at which every decision must have the right sign.

**Cause.** The extraction adds wiring to the clock path that the schematic did not carry (ck 12.6 fF, ckb 7.2 fF in the redraw, 56 and 44 fF in the first cut), so ck rises later after ref than the data buffers' outputs rise after fb. In the redraw ref to ck took 107 ps against 68 ps in the schematic, and fb to dp 167 ps against 107 ps. The trim capacitors on dpb and dnb had been set to balance the two paths on the schematic.

**Fix.** The trim capacitors grew from 3.31 to 3.65 µm square (circuits/bbpd.spice and the layout script), which centres the drawn detector. The schematic detector is no longer centred, and is no longer simulated by any bench.

## Results

bbpd bench, extracted front end, after the fix:

| Corner | Offset (fb lead at the pins) | Sign errors at 5 ps and more | Clock to early |
|---|---|---|---|
| tt | OFFSET_TT | 0 | CLKQ_TT |
| slow | OFFSET_SLOW | 0 | CLKQ_SLOW |
| fast | -1.5 ps | 0 | 544 ps |

Before the fix, the schematic bbpd bench gave -2.68, +0.78 and -4.2 ps at tt, slow and fast.
