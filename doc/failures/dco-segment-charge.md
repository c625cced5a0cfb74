# DCO band steps settled 10 LSB short

**What failed.** At tt the step from band 7 to band 8 (fine code 0) read 3.2299 GHz in the bench's window, 3.5 to 5.5 ns after the step, while the oscillator settled at 3.2263 GHz some 8 ns later. The error was 3.6 MHz, about 10 LSB. With the tail segments held off the same step was within 0.9 MHz at the same time.

**Cause.** Each tail segment was switched at its gate, which a pass gate tied to the mirror gate pgate and a PMOS parked at vdd when idle. A segment coming on dumped its gate charge from vdd onto pgate, about 0.1 V on 1.5 pF, and the tail current then recovered through the 200 µA diode over several nanoseconds.

**Fix.** The segments' gates stay on pgate, and each segment is switched at its source by a PMOS driven from its band driver, 4 µm of switch for each 50 µA unit. A band change now moves pgate only through the segments' gate-source capacitance. The band 7 to 8 step reads within 0.2 MHz of its settled value 3.5 ns after the step.
