# cml_div2 outputs followed the clock

**What failed.** Once the tail current was right, the divider outputs toggled at the input rate (a 315 ps period at 3.12 GHz) with 0.15 V of swing, and the TSPC chain counted a wrong ratio.

**Cause.** With 2 µm latch pairs and 1.5 kΩ loads, the regenerative pair had too little gain to hold a state against the clock feedthrough, so each latch behaved as a weak amplifier of the clock.

**Fix.** The track and hold pairs are 4 µm and the loads are 2 kΩ. The outputs now swing 0.55 V and divide by 2 at every corner from 3.12 to 3.28 GHz (divider bench).
