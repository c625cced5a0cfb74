# Loop bench failed on the logic's time reversals

**What failed.** The held run of the loop bench stopped with two ngspice errors, `time reversal (3.9e-11->3.65e-11) in Icarus Shim VPI`, although its waveforms were whole and the preset had loaded.

**Cause.** The Icarus shim of d_cosim cannot step back when ngspice rejects a time step. In the first 40 ps the d_cosim shell writes its preset registers on a clock of its own, so the shim has events there while ngspice is still settling its first steps, and two of those steps were rejected.

**Fix.** The loop bench reads its log itself. A time reversal before 1 ns, while only the shell's register writes run and no pin of the logic has moved, is let through. A reversal later in the run, where it could move a decision, fails the run, as does every other error line.
