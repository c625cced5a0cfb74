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

`make crossings` was run twice. The first run, at commit fe26a39 on 2026-12-20 from 23:21 to 23:37 UTC, failed in the four bbpd runs, and its DCO swings led us to the buffer's failure at slow_cold (see obuf below). After the buffer was mended, the second run at commit 1a15ade gave every figure below unless a figure says otherwise. It ran on 2026-12-21 from 00:23 to 00:43 UTC and took 37.8 CPU-minutes and 19 minutes of wall time, with other work sharing the machine (the first run took 31.7 CPU-minutes and 16 minutes). The rx and bbpd benches simulate the extracted front end, and every other block is the schematic. The four bbpd runs failed again, and every other run met its rows.

| bench | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|
| dco | 295 | 326 | 391 | 405 |
| rx | 41 | 36 | 35 | 72 |
| bbpd (ended at its first ramp) | 79 | 91 | 98 | 85 |
| div | 68 | 59 | 61 | 61 |
| obuf, with the row duty_cold_swing | 12 | 14 | 13 | 17 |
| bias | 2 | 3 | 3 | 3 |

The table gives CPU seconds a run, as GNU time reports them for `signoff sim` and its ngspice.

## Results by block

### DCO (dco bench, schematic)

| figure | limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| lowest frequency, band 15 fine 255 (GHz) | at most 3.12 | 2.8424 | 2.9430 | 3.0436 | 2.7887 |
| highest frequency, band 0 fine 0 (GHz) | at least 3.28 | 3.5333 | 3.5072 | 3.5772 | 3.5049 |
| least overlap of adjacent bands (%) | at least 20 | 49.97 | 71.04 | 49.67 | 64.33 |
| fine LSB in band 7 (MHz) | | 0.3307 | 0.4345 | 0.2616 | 0.4570 |
| band step (MHz) | | 41.74 | 31.47 | 31.71 | 41.80 |
| tank swing over all settings (Vpp) | | 0.526 to 0.848 | 1.537 to 1.805 | 1.704 to 2.005 | 0.731 to 0.937 |
| tank swing at settings inside 3.12 to 3.28 GHz (Vpp) | | 0.611 to 0.726 | 1.564 to 1.746 | 1.732 to 1.876 | 0.758 to 0.902 |
| DCO power, most (mW) | | 2.73 | 8.42 | 7.45 | 3.89 |
| least voltage across the tail (mV) | | 281 | 560 | 464 | 732 |

Every row is met. The swing, however, follows the bias current. Where ib_dco is low (slow_cold and fast_rc_high) the tank swings about half of the low end of the DCO's 1.2 to 1.8 Vpp design window. The dividers and the mended buffer work at that swing, but the DCO's phase noise there has not been estimated. At slow_rc_low the swing reaches 2.0 Vpp, above the window, and no block was seen to fail on it. Against the first run, the buffer's larger input moved every frequency down by 2 to 6 MHz.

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

The bench failed at all four crossings in both runs with "a ramp never changes the decision", so signoff reports both of its rows (detector_hysteresis and detector_sign) as not measured. The first ramp of the bench steps fb's phase advance from -8 to +8 ps and expects the decision to turn inside it. At the crossings it does not turn there. The detector still decides, but far from zero.

To find the turning points we ran a copy of the deck that each failed run of the first run wrote (the front end is the same at both commits), with the first ramp widened to -90 to +90 ps in steps of 10 ps (opening cycles at -120 and +120 ps) and the second ramp unchanged. This copy is not part of the project.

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

The bench drives the dividers with 1.2 Vpp. With the least swing that the DCO gives inside the output range at the same corner (`--at swing=0.6` at slow_cold and `--at swing=0.75` at fast_rc_high, first run) the ratio is still 32, with 49.02 % and 49.59 % duty.

### Output buffer (obuf bench, schematic, no mismatch samples)

| figure | limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| serializer clock duty, 1.2 Vpp tank (%) | 46 to 54 | 47.46 | 52.84 | 52.36 | 49.05 |
| the same with 0.6 Vpp at -40 °C, row duty_cold_swing (%) | 46 to 54 | 48.53 | 48.22 | 48.62 | 48.36 |
| power with the clock entry, 1.2 Vpp (mW) | | 2.85 | 3.71 | 3.15 | 4.30 |

These are `signoff sim crossings/rioma_crossings.toml obuf --corner CORNER --samples 0 -j 1` at commit afb1272, whose third and output stages were changed for the duty under mismatch at slow_cold (doc/failures/obuf-cold-mismatch.md). The run of commit 1a15ade gave 48.05, 51.80, 52.23 and 48.55 % with 1.2 Vpp and 47.15, 47.16, 47.17 and 47.75 % with 0.6 Vpp. The row duty_cold_mismatch now runs 20 mismatch samples at slow_cold with 0.44 Vpp in CI.

The bench drives a 1.2 Vpp tank. In the first run the buffer met its row at every crossing (47.30, 52.08, 52.04 and 49.19 %), but not with the swing that the DCO gives at slow_cold. There `signoff sim crossings/rioma_crossings.toml obuf --corner slow_cold --samples 0 --at swing=...` gave no serializer clock edges at 0.6, 0.7, 1.0 and 1.1 Vpp, and at 0.8 Vpp the deck stopped on a division by zero. Only 1.2 Vpp gave a clock. The same sweep from 0.6 to 1.2 Vpp at tt, slow, fast and fast_hot stayed between 47.8 and 52.1 %, and fast_rc_high gave 48.25 % with 0.75 Vpp.

The first stage now has low-threshold PMOS (doc/failures/obuf-crossing-swing.md). The buffer gives 47.2 % with 0.6 Vpp and 46.5 % with 0.5 Vpp at slow_cold, and with 20 mismatch samples 48.77 to 50.50 % at tt, 51.86 to 52.83 % at slow and 47.99 to 48.61 % at fast (signoff sim of signoff/rioma.toml with the circuit of commit 1a15ade). The dco bench at tt, slow and fast still meets its rows with the new input, at 5.0, 4.2 and 5.8 MHz lower highest frequencies (3.5543, 3.3815 and 3.7049 GHz). The new row duty_cold_swing holds the case in signoff/rioma.toml, at the slow corner run at -40 °C with 0.6 Vpp, and costs CI one obuf run of about 10 CPU-seconds. Because `--corner` replaces every row's corners, make crossings also runs that row at each crossing's process and supply, at -40 °C.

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

- The detector's decision point lies 16 to 40 ps from zero at the crossings, so detector_sign is missed and the bbpd bench ends at its first ramp. A mend changes the drawn detector.
- At slow_cold and fast_rc_high the DCO swings 0.53 to 0.94 Vpp, below its design window. The blocks that it drives work there, and its phase noise at that swing has not been estimated.
- Not run at the crossings: the model and loop benches, and the obuf bench's mismatch samples.
