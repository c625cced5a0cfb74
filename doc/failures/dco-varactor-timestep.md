# dco bench aborted at the fast corner

**What failed.** Under signoff at the fast corner the sweep stopped 142.5 ns into the transient, at the step from band 9 fine 255 to fine 0, with "out of range for cosh" in the fine_l0 varactor on the outn side and then "Timestep too small". The same deck ran through when started outside signoff, and a short deck with the same step repeated 16 times ran clean.

**Cause.** Inside the kit's varactor the gate charge is a log-cosh expression between the tank and an internal node that joins the well through a voltage-dependent resistor. A well net had no capacitance of its own beyond the model's 0.15 fF, so when all 65 fine drivers switched together a Newton iterate could throw that internal node tens of volts away and the expression overflowed. Whether it happens depends on the phase of the tank at the step, so any change of settings or of simulator behaviour (signoff runs ngspice with HSPICE compatibility, which also shifts the bias resistor) moves it.

**Fix.** Every well net now carries a 2 fF wire estimate, which it has in layout anyway because it runs from its driver to varactors on both tank nodes. The fast sweep under signoff's settings has run through since. The cause is numerical, so a recurrence would show as the same abort and fail the bench rather than give a wrong figure.
