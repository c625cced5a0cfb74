# Buffer duty spread under mismatch

**What failed.** With the corner duty in range, 20 mismatch samples at tt spread the duty from 46.3 % to 51.3 % (sigma 1.36 %).

**Cause.** The second stage was DC-coupled to the self-biased first stage, so any threshold difference between the two stages moved the decision level on a waveform of only 13 mV/ps. A 10 mV shift of one first- or second-stage device moved the duty by about 0.4 %.

**Fix.** The second stage is AC-coupled through 50 fF MIM capacitors and self-biased by its own feedback resistor, so it decides at the mean of the first stage output. The first stage no longer contributes, the second stage's share halved, and the spread at tt fell to sigma 0.52 %.
