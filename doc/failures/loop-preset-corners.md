# Loop preset more than 1 LSB off at slow and fast

**What failed.** The loop bench's held run found the preset 2.23 LSB off at slow and 1.42 LSB off at fast (0.24 LSB at tt), so its preset check set locked to 0 at both corners. At slow the 40 cycles were also too few: the phase error crossed zero only after 27 cycles and ended 30 ps out, past the ±23 ps lock band. At fast the loop settled within 50 ns.

**Cause.** Not yet shown. In the held run the phase drift of the first interval differs from the later ones (3.9 ps against 1.3 to 1.4 ps a cycle at slow), so the DCO is still moving when the bench compares it with the short DCO runs. The suspects are the bias nodes of the AC-coupled divider and buffer inputs on the tank, which shift as the swing builds and settle after the short runs have measured. A 2 ns frequency window in those runs also limits their resolution.

**Fix.** Open, and lock_corners stays on the pending list with these figures. The next step is to measure the settling of the tank loads and to start the preset measurement, and the held run's drift fit, after it.
