# Buffer stopped on the DCO's own swing at slow and cold

**What failed.** At ss, 1.71 V and -40 °C the DCO swings only 0.61 to 0.73 Vpp inside the output range, because its tail follows ib_dco, which is 12 µA there. The obuf bench drives 1.2 Vpp, so it passed at that corner (47.3 %). Set to the DCO's swing, the buffer gave no serializer clock edges at 0.6 to 1.1 Vpp. Its output toggled about every third tank cycle while the second stage and its cross-coupled pair still swung rail to rail.

**Cause.** The first stage's regular PMOS has a high threshold when slow and cold, so the self-biased inverter sits at a low current and gains too little at 3.2 GHz for a 0.27 Vpp signal at each gate. The cross-coupled pair of the second stage then holds its state for more than one cycle. Halving that pair, removing the cross-coupled devices, or doubling either stage did not help.

**Fix.** The first stage's PMOS is low-threshold at 8/0.35 µm (the shortest length of that device), with the NMOS at 2.5 µm. The buffer now gives 47.2 % duty at slow and cold with 0.6 Vpp, and 46.5 % with 0.5 Vpp, the least swing that the DCO gives there at any setting (obuf bench, schematic). It costs about 0.3 mW at tt, and each tank node now sees about 15 fF at 3.2 GHz instead of 4 fF (small-signal, tt). The case is kept as the row duty_cold_swing (slow corner at -40 °C with 0.6 Vpp).
