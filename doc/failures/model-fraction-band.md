# Fraction sweep left its band at slow

**What failed.** At slow and 102.5 MHz the model bench stopped with "the run at fraction 0.002 and 102.5 MHz tracks in band 2, not 1". The fraction sweep moved the DCO by under one LSB with dco_step_ratio and started every run cold from en, and the band search chose band 2 for some offsets and band 1 for others. Running such a fraction again above the new band's nearest code did not help, because the search then chose band 1 again.

**Cause.** At that reference two bands reach the target, and the count search's choice between them turns on offsets far smaller than a band step.

**Fix.** The limit-cycle and transfer sweeps start in preset mode from the band, β and α that the logic's own cold start chose and trimmed at the operating point, with the level at the fraction. The lock runs, the operating point and the noise runs still start cold.
