# Receiver estimate charged noise at three times its slope

**What failed.** The first cut had the current-mode stage feeding a feedback inverter and then a plain inverter to ref. Its jitter estimate at tt was 1150 fs: 9.0 mV rms at ref over a rising slope of 7.8 V/ns.

**Cause.** At the crossing bias point the small-signal gain from the pins to ref was 89, so a linear chain would have crossed at 89 × 0.25 V/ns = 22 V/ns. The last inverter has a gain of 12 at its threshold but only about ±70 mV of linear input range, which the 2 V/ns edge at its input crosses in 70 ps, too fast for it to settle. The transient slope fell to a third of the small-signal one while the noise was still multiplied by the full gain.

**Fix.** The last inverter was removed and the feedback buffer drives ref itself. A capacitor across the first stage outputs and a small one at ref band-limit the noise ahead of the only stage that clips, and the sizes were searched on the bench at the slow corner with the tt power held under 5 mW. The estimate is now 192 fs at tt, 247 fs at slow and 181 fs at fast, and the transient slope at ref is now 1.25 to 1.4 times the small-signal gain times the pin slope (rx bench, schematic), so no noise is charged that the edge does not see.
