# Fine code dithered at ck_sd's rate runs fast of its mean

**What failed.** With the fine code toggled every 1.25 ns (a period of eight DCO cycles), the tank's mean frequency in band 7 lay 1.15 LSB above the mean of the static codes for 127/128, where a thermometer unit swaps with the four binary bits, and 0.18 LSB above it for 128/129, where only the binary LSB moves (dco bench at tt, commit af545ef). The dco_dither row allows 0.1 LSB. A short deck of the study alone gave 1.29 and 0.20 LSB at the bench's 6.25 ps step and 1.23 and 0.04 LSB at 3.125 ps, so the swap's error is the circuit's and most of the binary LSB's error is the integration step's. At slow the bench gave 1.75 and 0.25 LSB.

**Cause.** The cycle-by-cycle frequency steps by about +5 LSB for one DCO cycle at every swap, in both directions. A varactor's capacitance turns near the bottom of its well's swing (the knees at 0.24 and 0.33 V of design review RR-2), so a well that rises takes its capacitance away early in its edge and a well that falls adds it late. At 127 to 128 the binary wells rise while the unit's well falls, and at 128 to 127 the reverse, so for a few tens of picoseconds both sides are off and up to 16 LSB are missing. The drivers' own delays differ too: at 128 to 127 the unit's well crosses mid-supply 122 ps after its code pin and the binary wells 44 to 85 ps after theirs. The single-bit dither shows the same on-against-off asymmetry as a small shift of its duty.

**Fix.** Not made, because it lies in the DCO and its code timing. The varactor states that the DCO's temperature redesign biases where the capacitance barely moves also move the turning point away from the well's rail, and the swap needs its binary bits and unit to change capacitance at the same moment (matched drivers per varactor, or a make-before-break order of the unit and the bits). The ΣΔ's code and code plus one straddle a unit boundary at one code in 16, so the loop meets this error only at those levels. The dco bench prints dither_error_lsb at every run.
