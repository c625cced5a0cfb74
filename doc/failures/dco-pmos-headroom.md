# DCO core starved of tail headroom

**What failed.** The first core used standard-threshold devices, 30 µm NMOS and 80 µm PMOS at minimum length, under a standard-threshold PMOS tail. At tt it drew 1.56 mA instead of the mirrored 4 mA, the tail kept only 80 mV, and the tank swung 47 mVpp after 40 ns.

**Cause.** The standard PMOS needs about 0.9 V of gate drive for 0.8 mA at 80 µm, and the NMOS about 0.8 V. Together they left the tail in deep triode at 1.8 V, so the slow corner at 1.71 V had no chance.

**Fix.** The PMOS pair and the tail mirror use sky130_fd_pr__pfet_01v8_lvt (pair at L = 0.35 µm, tail at L = 0.5 µm), and the NMOS pair stays standard. At tt the tail now keeps 0.3 to 0.5 V, and the core runs at its mirrored current.
