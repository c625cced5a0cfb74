# Buffer stalled at the slow cold crossing

**What failed.** At ss, 1.71 V and -40 °C the buffer's first two stages gained too little to square a 1.2 Vpp tank swing at 3.2 GHz. The third stage output settled at 24 % duty and the serializer clock entry stopped toggling, so the duty bench found no edges.

**Cause.** The self-biased inverters sit at half the supply. At that corner the regular NMOS has only about 0.2 V of overdrive there and the first stage gained about 1.5, so the second stage never reached the rails.

**Fix.** The first two stages use low-threshold NMOS and are one third wider (4/2 µm and 6/3 µm). Most of the output pull-up moved to regular PMOS, with a 4 µm high-threshold share left to follow the entry over temperature. The buffer now gives 47.3 % at slow cold and 52.1 % at fast hot with 1.71 V, and 49.0 to 52.1 % at tt, slow and fast (schematic, obuf bench).
