# Loop preset more than 1 LSB off at slow and fast

**What failed.** The first loop bench found its preset 2.23 LSB off at slow and 1.42 LSB off at fast (0.24 LSB at tt) from the phase drift of a held run, so its preset check set locked to 0 at both corners. At slow the 40 cycles were also too few: the phase error crossed zero only after 27 cycles and ended 30 ps out, past the ±23 ps lock band. At fast the loop settled within 50 ns.

**Cause.** Two separate errors, both between the short DCO runs that pick the preset and the loop deck that runs it.

- At slow the tank loads settle slowly. The divider and output buffer are AC coupled to the tank through MIM capacitors and biased through kit resistors (72 fF with 70 kΩ at the cml_div2 clock gates, 100 fF with 40 kΩ at obuf), which makes time constants of 4 to 5 ns before the resistors and capacitors go high at slow. A DCO run held at band 7, code 128 on the dco bench's deck at slow ran 517 kHz (2 LSB) fast in its window at 6 to 10 ns, 155 kHz fast at 11 to 15 ns and within 50 kHz from 16 ns. The short fine-code runs measured each code 3.5 ns after it was set, and the held run's drift fit began at 12 ns, so both read the oscillator before it had settled.
- At fast, and to a lesser degree at tt, the two decks integrate the tank with different time steps. The short DCO runs step at exactly the 6.25 ps maximum, while the loop deck, with the receiver, the detector and the logic's bridges in it, takes a median step of 5.9 ps. The trapezoidal rule's lag of the LC tank grows with the step, so the same code runs faster in the loop deck. At fast, band 12, code 93 ran at 3200.41 MHz in the short DCO runs, at 3200.87 MHz in the same deck with a 5.9 ps maximum step, and at 3201.17 MHz in the held run on the loop deck (1.67 LSB of 0.425 MHz).

**Fix.** Each fine code of the short runs now settles for 10 ns before a 3 ns window, and the held run, which holds the integer code of the preset on the whole transistor deck, fits its drift only from its third reference edge (about 23 ns) on. The held run then recentres the preset. Its measured frequency replaces the short runs' value at that code, the fitted tuning curve is moved through it, and the preset is the level at which the moved curve gives 3.2 GHz. The settling run's oscillator and the model's table use the same moved curve. The preset check now compares the preset with the lock level that the ten transistor cycles show in their first, held cycle, taken from the tank's own period, and the two must lie within 1 LSB. The preset errors are -0.29, 0.06 and -0.13 LSB at tt, slow and fast (loop bench, schematic).
