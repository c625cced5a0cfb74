# DCO frequency crept for 10 ns after a band change

**What failed.** After a step from band 15 to band 0 the frequency rose by another 14 MHz (about 35 LSB) over the next 12 ns, so the dco bench read band-dependent errors far above its resolution.

**Cause.** An off MIM unit's plates were pulled to vdd through weak 0.42/2 µm PMOS devices, tens of kΩ against about 150 fF, so the plate voltage and the junction capacitance of the switch kept moving for several nanoseconds. The tail segments also charged their gates through minimum pass gates.

**Fix.** Each plate is held at 0 V, on or off, by an always-on 0.42/1 µm NMOS, so a band change no longer moves the plate bias. A 0.42/4 µm device was tried first and still left a 4 ns tail, because the plates of an off unit pump up slightly through the switch junctions and recover only through that device. Wider pass gates for the tail segments helped at first, and the segments were later moved to source switching (DCO band steps settled 10 LSB short).

The remaining settling follows the tank's amplitude time constant of 1.2 to 1.5 ns. The bench waits 3.5 ns after each step, and 16 alternating steps between band 9 fine 255 and fine 0 at the fast corner read the same frequency within 0.12 LSB.
