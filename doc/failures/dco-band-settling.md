# DCO frequency crept for 10 ns after a band change

**What failed.** After a step from band 15 to band 0 the frequency rose by another 14 MHz (about 35 LSB) over the next 12 ns, so the dco bench read band-dependent errors far above its resolution.

**Cause.** An off MIM unit's plates were pulled to vdd through 0.42/2 µm PMOS devices, about 40 kΩ against 150 fF, so the plate voltage and the junction capacitance of the switch kept moving for several nanoseconds. The tail segments also charged their gates through minimum pass gates.

**Fix.** Each plate is held at 0 V, on or off, by an always-on 0.42/1 µm NMOS, so a band change no longer moves the plate bias. The switch of an off unit sees at most the tank swing across it, which the 0.32 V plate amplitude keeps below threshold. The pass gates are 1 and 2 µm a segment unit. The remaining settling follows the tank's own amplitude time constant of about 1.2 ns.
