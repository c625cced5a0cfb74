# Unequal mirror drains let tail noise through

**What failed.** At the slow corner the crossing needed 12 mV of input offset, and the tail device was the third largest noise source at ref (0.64 of 1.85 mV rms), although its noise is common mode.

**Cause.** The mirror input of the current-mode stage sits at its diode level (about 1.2 V with the degeneration) while the output side sits at the buffer input, near 0.9 V. The copies then carry unequal currents, and the input must stand off balance to hold ref at its threshold. With the pair off balance, part of the tail noise turns into a differential signal.

**Fix.** The buffer's PMOS is 6.5 times its NMOS width, which lifts the buffer threshold toward the mirror's diode level. The crossing now needs 0.7 mV at slow, 1.2 mV at tt and 2.2 mV at fast (rx bench, schematic). The tail is the fifth largest source at slow (0.51 of 2.19 mV rms).
