# DCO swing collapsed at the slow corner

**What failed.** At the slow corner (ss, 1.71 V, 125 °C) the first full sweep swung 1.24 Vpp differential at band 0 but only 0.32 Vpp at band 15 with the fine code full, close to stopping. The supply current did not rise with the band although the tail segments were on.

**Cause.** With 50 µm NMOS and 150 µm low-threshold PMOS, the two pairs needed so much gate drive when hot that the tail was left with about 0.2 V and ran in triode. The extra segments then added no current, while the coil's parallel resistance fell at the low end of the range.

**Fix.** Both pairs are twice as wide (100 µm NMOS, 300 µm PMOS), and the fixed MIM shrank to hold the band range. The differential MIM switches are twice as wide as well, which cut the loss of the switched units at 125 °C. At the slow corner the tail now keeps at least 0.46 V, and the swing is 1.23 Vpp or more at every measured setting inside the output range.
