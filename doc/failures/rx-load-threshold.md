# Regular PMOS loads starved the first stage of headroom

**What failed.** With sky130_fd_pr__pfet_01v8 loads (L = 0.5 µm) the first stage outputs sat at 0.44 V at tt, leaving 0.17 V across the tail device, at the edge of triode.

**Cause.** At that length the regular PMOS threshold is about 0.98 V, so 0.52 mA per side needed 1.36 V of gate drive, which pulled the common-mode node down. The input pair, biased at 0.9 V through the termination, could not make up for it.

**Fix.** The loads and the current-mode copies use sky130_fd_pr__pfet_01v8_lvt (threshold about 0.41 V at L = 0.5 µm). The outputs now sit near 1.04 V at tt with 0.3 V across the tail, and the tail stays saturated at the slow corner.
