# Crossing corners

The three corners of the sign-off pair slow transistors with heat and fast transistors with cold, and move the resistors and capacitors with the transistors. The specification's ranges also allow the crossings, where one end of the process meets the other end of temperature, supply or passives. We run each block's shortest bench once at four of them, outside CI, with `make crossings`.

| corner | process | supply (V) | temperature (°C) | resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high |
| fast_hot | ff | 1.71 | 125 | low |
| slow_rc_low | ss | 1.71 | 125 | low |
| fast_rc_high | ff | 1.89 | -40 | high |

slow_rc_low is the slow corner with the passives of the fast corner, and fast_rc_high the reverse. The corners live in crossings/rioma_crossings.toml, which includes signoff/rioma.toml, so its cells, benches and rows (the specification's and the project's) hold unchanged. It stays out of signoff/ because CI runs every configuration there.

The target needs `make build` for the extracted front end. It runs `signoff sim` once for every bench and corner into build/crossings/BENCH/CORNER, two simulations at a time, and signoff judges every figure that has a row. The obuf bench runs without mismatch samples, so its row is the plain duty. The target fails when a run fails or a row is not met.

## The run

Every figure below comes from `make crossings` at commit fe26a39, run on 2026-12-20 from 23:21 to 23:37 UTC. The 24 runs took 31.7 CPU-minutes in all and 16 minutes of wall time. The rx and bbpd benches simulate the extracted front end, and every other block is the schematic. Four runs failed, all of them the bbpd bench.

| bench | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|
| dco | 278 | 304 | 284 | 308 |
| rx | 34 | 35 | 38 | 65 |
| bbpd (ended at its first ramp) | 70 | 68 | 70 | 71 |
| div | 53 | 58 | 58 | 65 |
| obuf | 8 | 9 | 7 | 7 |
| bias | 3 | 3 | 3 | 3 |

The table gives CPU seconds a run, as GNU time reports them for `signoff sim` and its ngspice.

## Results by block

### DCO (dco bench, schematic)

| figure | limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| lowest frequency, band 15 fine 255 (GHz) | at most 3.12 | 2.8445 | 2.9463 | 3.0468 | 2.7920 |
| highest frequency, band 0 fine 0 (GHz) | at least 3.28 | 3.5374 | 3.5123 | 3.5819 | 3.5109 |
| least overlap of adjacent bands (%) | at least 20 | 49.93 | 71.02 | 49.60 | 64.31 |
| fine LSB in band 7 (MHz) | | 0.3316 | 0.4358 | 0.2620 | 0.4588 |
| band step (MHz) | | 41.86 | 31.58 | 31.80 | 41.96 |
| tank swing over all settings (Vpp) | | 0.532 to 0.856 | 1.541 to 1.812 | 1.709 to 2.011 | 0.738 to 0.946 |
| tank swing at settings inside 3.12 to 3.28 GHz (Vpp) | | 0.614 to 0.733 | 1.569 to 1.751 | 1.737 to 1.880 | 0.763 to 0.910 |
| DCO power, most (mW) | | 2.73 | 8.42 | 7.45 | 3.90 |
| least voltage across the tail (mV) | | 282 | 560 | 464 | 734 |

Every row is met. The swing, however, follows the bias current. Where ib_dco is low (slow_cold and fast_rc_high) the tank swings about half of the low end of the DCO's 1.2 to 1.8 Vpp design window, and the buffer fails on it at slow_cold (see obuf below). At slow_rc_low the swing reaches 2.0 Vpp, above the window, and no block was seen to fail on it.

### Receiver (rx bench, extracted front end)

| figure | limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| additive jitter, 800 mVpp sine (fs, estimate from .noise) | at most 400 | 209.8 | 250.8 | 220.4 | 187.8 |
| the same on ref's falling edge (fs) | | 174.9 | 192.3 | 196.2 | 158.0 |
| ref's slope at the detector threshold (V/ns) | | 7.72 | 6.89 | 9.53 | 8.09 |
| detector threshold on ref (mV) | | 764 | 904 | 869 | 875 |
| delay, pins to ref (ps) | | 1101 | 612 | 745 | 934 |
| front end power (mW) | | 3.87 | 7.37 | 6.47 | 4.94 |

The row is met at every crossing. The front end draws 7.37 mW at fast_hot, over the receiver's 5 mW budget, as the sizing note foresaw.

### Detector (bbpd bench, extracted front end)

The bench failed at all four crossings with "a ramp never changes the decision", so signoff reports both of its rows (detector_hysteresis and detector_sign) as not measured. The first ramp of the bench steps fb's phase advance from -8 to +8 ps and expects the decision to turn inside it. At the crossings it does not turn there. The detector still decides, but far from zero.

To find the turning points we ran a copy of the deck that each failed run wrote, with the first ramp widened to -90 to +90 ps in steps of 10 ps (opening cycles at -120 and +120 ps) and the second ramp unchanged. This copy is not part of the project.

| figure (widened copy of the bbpd deck) | limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| decision point (ps of fb's phase advance) | | +40.0 | -38.0 | -34.3 | +15.8 |
| hysteresis (ps) | -0.3 to 0.3 | 4.1 | 0 | 0.1 | 0.05 |

At tt, slow and fast the bbpd bench gives -1.0, -1.25 and -1.25 ps (signoff sim through this configuration at tt and slow, CI run of f747060 at fast). At slow_cold every turn of the second ramp fell on one side, so its 4.1 ps is the width of the bracket around +40 ps (up between +40 and +44.1, down between +35.9 and +40) and not a measured hysteresis. With the decision point beyond ±8 ps, the leads of 5 and 8 ps on that side are decided the wrong way, so detector_sign is missed at every crossing.

The decision point moves by +41 ps from slow to slow_cold (temperature alone) and by -33 ps from slow to slow_rc_low (passives alone). We timed both input paths at the midpoint of each edge, in the first transient of a copy of the same deck at each corner. The data path (d to the latch's input, with its 3.65 µm MIM trim) is 73, 120 and 44 ps slower than the clock path (ref to the latch's tail) at tt, slow and fast, and 100, 43 and 87 ps at slow_cold, fast_hot and slow_rc_low. So the latch decides while its inputs are still moving, and its decision point follows the latch's own evaluation time and the MIM trim rather than a match of the two paths. At tt, slow and fast the shifts from process and from temperature or passives cancel, but at the crossings they add. The detector is drawn, so a mend changes the layout as well as circuits/bbpd.spice, and it was not made here.

### Dividers (div bench, schematic)

| figure | limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| ratio at 3.12 and 3.28 GHz | 32 | 32 | 32 | 32 | 32 |
| fb duty (%) | | 49.15 | 49.65 | 49.38 | 49.59 |
| skew of fb against fbb (ps) | | -17.21 | -3.72 | -3.70 | -8.06 |
| power (mW) | | 0.74 | 1.54 | 1.41 | 0.98 |

The bench drives the dividers with 1.2 Vpp. With the least swing that the DCO gives inside the output range at the same corner (`--at swing=0.6` at slow_cold and `--at swing=0.75` at fast_rc_high) the ratio is still 32, with 49.02 % and 49.59 % duty.

### Output buffer (obuf bench, schematic, no mismatch samples)

| figure | limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| serializer clock duty (%) | 46 to 54 | 47.30 | 52.08 | 52.04 | 49.19 |
| power with the clock entry (mW) | | 2.52 | 3.27 | 2.88 | 3.66 |

The row is met with the bench's 1.2 Vpp tank. It is not met with the swing that the DCO gives at slow_cold. `signoff sim crossings/rioma_crossings.toml obuf --corner slow_cold --samples 0 --at swing=...` gives no serializer clock edges at 0.6, 0.7, 1.0 and 1.1 Vpp, and at 0.8 Vpp the deck stops on a division by zero. Only 1.2 Vpp gives a clock. At 0.6 Vpp the second stage and its cross-coupled pair still swing rail to rail, but the output toggles about every third tank cycle (periods of 890 to 1010 ps). At fast_rc_high the buffer gives 48.25 % with 0.75 Vpp. The same sweep from 0.6 to 1.2 Vpp at tt, slow, fast and fast_hot stays between 47.8 and 52.1 %.

We tried half-width cross-coupled devices in the second stage, no cross-coupled devices in either stage, and the first or second stage at twice its width. None gave a clock at slow_cold with 0.6 Vpp, so the buffer was left unchanged.

### Bias (bias bench, schematic)

| figure | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|
| ib_dco (µA) | 11.97 | 31.65 | 30.31 | 11.75 |
| ib_rx and ib_div (µA) | 11.97 | 31.65 | 30.31 | 11.75 |
| current with en low (µA) | 4.0e-5 | 6.4e-5 | 7.0e-5 | 3.5e-5 |
| current after en returns (µA) | 11.97 | 31.65 | 30.31 | 11.75 |
| power (µW) | 102.5 | 271.7 | 260.1 | 111.4 |

The bias has no row. It starts and restarts at every crossing. Its current is 20.3 µA at tt, and the crossings span 11.8 to 31.7 µA, because the beta multiplier's current falls with a higher resistor and with cold.

## Open items

- The serializer clock stops at slow_cold, because the DCO swings 0.61 to 0.73 Vpp there inside the output range while the buffer needs about 1.2 Vpp. The DCO's tail follows ib_dco (12 µA there against 20 µA at tt).
- The detector's decision point lies 16 to 40 ps from zero at the crossings, so detector_sign is missed and the bbpd bench ends at its first ramp.
- Not run at the crossings: the model and loop benches, and the obuf bench's mismatch samples.
