# cml_div2 clock pair starved its tail

**What failed.** The first cut drove the clock pair gates straight from the tank nodes. Its outputs swung only 0.25 V and the latches never settled.

**Cause.** The tank sits at about 0.9 V common mode. A 2 µm clock device needs about 0.9 V of gate drive to carry half of the 300 µA tail, so the tail node fell to 0.1 V and the tail mirror left saturation. A wider clock pair would have fixed it, at the cost of the few fF that the tank can spare.

**Fix.** The clock gates are AC-coupled through 72 fF MIM capacitors and biased at about 1.14 V by a replica stack (a low-threshold clock replica above a 15 kΩ headroom resistor, fed by a copy of the 20 µA reference). The tail now keeps 0.2 V across it at tt, and the clock pair stays at 2 µm.
