# DCO swing doubled from band 15 to band 0

**What failed.** With a fixed 4 mA tail the tank swung 2.28 Vpp differential at band 0 and 1.15 Vpp at band 15 with the fine code full, outside the 1.2 to 1.8 Vpp window at both ends (tt, core with a lumped load).

**Cause.** The coil's loss is a series resistance, so its parallel resistance falls with the square of frequency, 1.5 times from 3.55 to 2.87 GHz. The switched MIM units and the varactors at full code add loss in the same direction.

**Fix.** The tail is split into a base part and four segments weighted like the band bits, so the tail current grows with the band code. Each segment is switched on and off by its band driver (first at its gate, now at its source, see DCO band steps settled 10 LSB short).

A segment weight of 150 µA a band step flattened tt but pushed the fast corner to 2.07 Vpp, because the fast corner reaches the output range in the upper bands. At 50 µA a band step the dco bench under signoff gives:

| corner | swing over all 41 settings | swing at the settings inside 3.12 to 3.28 GHz |
|---|---|---|
| tt | 1.32 to 1.60 Vpp | 1.36 to 1.51 Vpp |
| slow | 1.02 to 1.53 Vpp | 1.23 to 1.44 Vpp |
| fast | 1.50 to 1.70 Vpp | 1.54 to 1.70 Vpp |

The slow corner still drops below 1.2 Vpp toward full fine code in bands 6 to 15, below the output range.
