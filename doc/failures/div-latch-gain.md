# cml_div2 outputs followed the clock

**What failed.** Once the tail current was right, the divider outputs toggled at the input rate (a 315 ps period at 3.12 GHz) with 0.15 V of swing, and the TSPC chain counted a wrong ratio.

**Cause.** With 2 µm latch pairs and 1.5 kΩ loads, the regenerative pair had too little gain to hold a state against the clock feedthrough, so each latch behaved as a weak amplifier of the clock.

**Fix.** The track and hold pairs are 4 µm and the load resistors were raised, first to 2 kΩ with the 300 µA tail and later to 2.7 kΩ with a 200 µA tail (see the note on the divider at the crossing corners). The outputs swing 0.55 V at tt and divide by 2 at every corner from 3.0 to 3.5 GHz (divider bench).
