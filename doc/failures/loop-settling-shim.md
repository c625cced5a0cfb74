# Settling run stopped by the Icarus shim

**What failed.** The first settling deck had two d_cosim instances, rioma_cosim for the logic and rioma_oscillator_cosim for the fitted DCO and divider. ngspice ended with a segmentation fault, and its log repeated "This VVP simulation has already run and can not be reused". With the two modules in one Icarus run, the log then reported 196 time reversals in 100 reference cycles at tt, the largest 4.4 ps.

**Cause.** ngspice's Icarus shim loads one VVP simulation for each ngspice process, so a second instance cannot start. The reversals come from the oscillator, which schedules its own fb edges. Icarus runs ahead to the next edge while ngspice may still reject the time step that reaches it, and the shim reports every step back that is longer than the simulation's precision (1 fs here).

**Fix.** rioma_settling_cosim holds rioma_cosim and the oscillator in one Icarus run, and the logic takes fb straight from the oscillator. The settling run's log check allows a reversal of at most one maximum time step (6.25 ps) and fails on anything longer. Only the logic's inputs (ref, early, en) can then arrive up to one step late. early is sampled half a reference period after it settles and the code changes at most a few ps later, so no decision moves. Every phase error is still measured on the analog fb and ref nodes.
