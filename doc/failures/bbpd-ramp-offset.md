# Detector decided about 60 ps late

**What failed.** With two-inverter buffers on both the clock and the data inputs, early stayed high for fb lagging ref by up to about 60 ps at tt, so neither sign of a 5 ps lead was resolved.

**Cause.** ref reaches the detector as a ramp of 0.2 to 0.25 ns. The first clock inverter responds to that ramp about 45 ps after it crosses half supply, while the data inverters see 30 ps edges and respond in about 20 ps. The sense amplifier therefore sampled fb well after the reference crossing.

**Fix.** Each data path has a MIM load between its two inverters that delays it by the same amount. The decision point now lies within 3.7 ps of the pin crossings at tt, slow and fast (-3.7 ps at tt, +3.7 ps at slow and +1.9 ps at fast), and the bench resolves ±5 ps in both orders at every corner. Matching both ramp responses exactly is not possible with a fixed trim, because the clock buffer's delay follows the ref slope while the trim follows the MIM corner.
