# Detector decision followed the previous one

**What failed.** Lead ramps of fb against ref at the detector's pins turned early high at +1.12 ps on a climbing ramp but held it high down to -2.0 ps on a falling ramp, a hysteresis of 3.12 ps at tt. The slow and fast corners showed 3.0 ps and 2.9 ps. In the loop's tracking gear the phase moves by only 0.05 ps a cycle, so the band turns into long runs of equal decisions. These ramps step once every 3 ns. A 10 ns period, as in the loop, gave 3.5 ps at tt, so the memory is not an artefact of the short ramp period.

**Cause.** The sense amplifier's outputs drove the NAND latch directly. The gate on the side that would flip the latch sees its output swing against its input (Miller) and the full channel of its stacked partner. The gate on the side that agrees with the stored state sees a floating stack node and no swing. The output that would change the decision was therefore loaded more heavily than the one that would keep it, so the previous decision tilted the next.

**Fix.**
- outp and outm each drive an equal inverter. Both inverter outputs are low after every precharge, so the load on the sense amplifier no longer depends on what the latch holds.
- The inverters set and reset a NOR latch, whose outputs carry equal loads (early's buffer on qb and a matching inverter on q).
- The inverters slow the regeneration a little, which moved the decision point by -4 ps at tt. The data trim capacitors grew from 3.22 to 3.31 um square to bring it back.
- The clock buffer is unchanged, so the load on ref is the same as before.

## Results

Detector ramps with the noise characterisation's method (3 ns period, 0.5 ps fine steps, schematic), before the fix:

| Corner | Climbing turn | Falling turn | Hysteresis | Offset |
|---|---|---|---|---|
| tt | +1.12 ps | -2.01 ps | 3.12 ps | -0.44 ps |
| slow | +5.40 ps | +2.40 ps | 3.00 ps | +3.90 ps |
| fast | +2.03 ps | -0.85 ps | 2.88 ps | +0.59 ps |

bbpd bench after the fix (schematic). Hysteresis and offset come from the bench's own ramps with 0.25 ps fine steps:

| Corner | Hysteresis | Offset | Sign errors at ±5 ps | Clock to early | Power |
|---|---|---|---|---|---|
| tt | 0 ps | -0.75 ps | 0 | 396 ps | 52.0 uW |
| slow | 0 ps | +3.5 ps | 0 | 779 ps | 50.3 uW |
| fast | 0.007 ps | +0.27 ps | 0 | 266 ps | 48.1 uW |

Before the fix the same bench gave clock to early of 456 ps, 1077 ps and 272 ps and power of 46.1 uW, 44.4 uW and 43.6 uW at tt, slow and fast. The rx bench at tt gives 191.6 fs of jitter with the old and the new detector (schematic, estimate from device noise).

The new detector without the trim change was also ramped at a 10 ns period. Its hysteresis stayed at 0 ps, and its offset moved by -0.9 ps against the 3 ns ramp. The bench uses the 3 ns period to stay short, so its offset reads about 1 ps high against the loop.

## Open

The slow offset misses the ±1 ps target before and after the fix. The data trim follows the MIM corner while the clock buffer's delay follows the slope of ref, so no fixed trim centres every corner. The trim keeps tt within ±1 ps and lowers the slow offset.
