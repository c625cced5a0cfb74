# Serializer entry duty at the slow corner

**What failed.** With a regular inverter chain ahead of it, the serializer clock entry (clkinv_16 into 60 fF) showed 58.6 % duty at the slow corner while the buffer output itself was at 47.9 %.

**Cause.** At ss, 1.71 V and 125 °C the entry pulls down about 15 ps slower than it pulls up, which moves its duty by about 5 % whatever the buffer does. Its delay also depends strongly on the shape of its input edges (a slow falling input delays its rising output). At the fast corner the same effect is under 1 %.

**Fix.** The buffer's last stage gives a fast rising edge and a slower falling edge, and part of its pull-up uses the entry's own high-threshold PMOS, so its skew follows the entry over temperature. The worse of the buffer output and the entry output is now 49.4 % at tt, 52.1 % at slow and 49.0 % at fast, with the buffer output slightly above 50 % where the entry runs high.
