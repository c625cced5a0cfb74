# DCO bench

The dco bench (benches/dco.py) steps the band and fine codes on one running oscillator and fits each setting's frequency. The deck holds the whole synthesizer on the schematic (DCO, coil, cml_div2, tspc_div16 and obuf), the bias block, 20 fF of wire and 5 fF of detector input on fb and fbb, 30 fF of wire and the ΣΔ's first clock buffer on ck_sd, and the serializer clock entry with 60 fF after it. Each code pin is driven from a PWL source through 1 kΩ with 50 ps edges.

The bench runs 41 settings: every band at fine 0 and 255, and fine 0, 64, 128, 192 and 255 in bands 0, 7 and 15. Bands are taken in order, and odd bands run their fine codes downward, so a band change keeps the fine code. Five more settings follow band 7's code 128, with the fine code dithered at ck_sd's rate (below). The model bench's 22-setting table and the loop bench's preset search use the same sweep function with their own settings.

## Timing and measurement

| Setting | Value |
|---|---|
| start-up before the first setting | 5 ns |
| wait after each code change | 3.5 ns |
| fit window | 2 ns |
| largest time step | 6.25 ps, 50 steps a cycle at 3.2 GHz |
| integration and solver | trap, KLU, one thread |

The frequency is a straight-line fit of the rising and of the falling zero crossings of outp - outn in the window, and the two slopes are averaged. In the same window the bench takes the tank's peak-to-peak swing, the mean current of the tail devices (times vdd, the DCO power) and the lowest voltage across the tail (headroom). It prints fmin_ghz, fmax_ghz, overlap_min_pct, fine_lsb_mhz, band_step_mhz, swing_min_vpp, swing_max_vpp, dco_power_max_mw, tail_min_mv and dither_error_lsb, and writes dco_table.csv of the 41 settings for benches/dco_table.py.

Each run's ngspice log ends with the step count, the Newton iterations and the rejected steps. At tt the sweep takes 41,594 steps with the dither study (37,128 without it), none rejected, with 3.7 Newton iterations a step. About four fifths of the time goes into loading the devices (29 ns deck of eight settings at tt). The fine bank's 38 cap_var_lvt instances, whose charge and resistance are behavioural expressions, are part of the DCO's netlist and stay as drawn.

## Loads

The serializer clock entry is the kit cell sky130_fd_sc_hd__clkinv_16, whose netlist holds 24 PMOS (1/0.15 µm) and 16 NMOS (0.42/0.15 µm) in parallel. The bench writes it as one PMOS with m=24 and one NMOS with m=16. The merge is exact because no row of the dco bench draws mismatch, and tests/test_dco.py checks the merged sizes against the kit's netlist. On a 29 ns deck of eight settings at tt both forms gave the same frequencies, swings, currents and headroom to the last printed digit, with the same 17,523 Newton iterations, and the merged deck ran its transient in 78.1 s of CPU against 86.2 s (schematic, back-to-back runs).

The ΣΔ's clock buffer is the kit cell sky130_fd_sc_hd__clkbuf_8, written in the same way as a subcircuit of two merged inverters, the input one with m=2 and the output one with m=8, with its output open. tests/test_dco.py checks it against the kit's netlist too.

## Fine code dithered at ck_sd's rate

The ΣΔ's second stage moves the fine code between a level and the level plus one at ck_sd, DCO/8, so the fine-bank drivers switch up to every 2.5 ns. The tank's mean frequency under that dither must equal the mean of the two static codes' frequencies, or the ΣΔ's fraction is not the fraction that the loop gets. The study runs in band 7 after code 128, in steps of at most one code:

| order | code | kind |
|---|---|---|
| 1 | 129 | static |
| 2 | 128 and 129 alternating | binary LSB only |
| 3 | 128 | static |
| 4 | 127 and 128 alternating | thermometer unit 8 swapping with the four binary bits |
| 5 | 127 | static |

Band 7's code 128 in the sweep runs just before the study and takes the 64-code step from 192, so no reading of the study is the first after a large step. A static code read twice counts by its later reading, in the table as in the study.

A dithered code pin toggles every 1.25 ns (a period of eight DCO cycles at 3.2 GHz) through the same 1 kΩ and 50 ps edges as every other code pin. Each setting of the study is read on a window of exactly one dither period that ends 0.5 ns before the next setting, so that the window holds each code for the same time. The window ends a quarter period from the nearest toggles, because the phase at each end is interpolated between the zero crossings around it, and a crossing pair that spans a code change would bias it. The mean frequency is the phase difference over the window, counted on the rising and on the falling crossings and averaged. A line fit weighs the middle of its window more than its ends and would not give a dithered tank's mean.

dither_error_lsb is the larger of |f_dithered - (f_a + f_b)/2| / |f_a - f_b| over the two dithered settings, where f_a and f_b are the static readings of the two codes. The project's row dco_dither holds it to 0.1 LSB.

### Results

Frequencies of the study at commit af545ef (`signoff sim signoff/rioma.toml dco --corner CORNER`, schematic), each the mean over its window:

| setting | tt (GHz) | slow (GHz) |
|---|---|---|
| 129 | 3.2142978 | 3.0654598 |
| 128 and 129 alternating | 3.2145468 | 3.0656644 |
| 128 | 3.2146666 | 3.0657342 |
| 127 and 128 alternating | 3.2152718 | 3.0663259 |
| 127 | 3.2150345 | 3.0659971 |
| error of 128/129 (LSB of its own step) | 0.175 | 0.246 |
| error of 127/128 (LSB of its own step) | 1.145 | 1.750 |
| dither_error_lsb (row dco_dither, at most 0.1) | 1.145, missed | 1.750, missed |

Both dithers run fast of their mean. The fast corner was not run.

The unit swap runs 1.15 LSB fast at tt and 1.75 LSB at slow, which misses the row. The cycle-by-cycle frequency steps by about 5 LSB for one DCO cycle at every swap in both directions, because the unit's and the bits' varactors take their capacitance away faster than they add it (failure note "Fine code dithered at ck_sd's rate runs fast of its mean"). A short deck of the study alone (band 7 at 128, then the five settings, written by the bench's write_deck on the tt run's header and netlist) gave 1.29 LSB for the swap and 0.20 LSB for the binary LSB at the bench's 6.25 ps step, and 1.23 and 0.04 LSB at 3.125 ps. The swap's error is therefore the circuit's, while most of the binary LSB's comes from the trapezoidal rule at 6.25 ps.

The study adds 27.5 ns to the 230 ns sweep. At tt the bench took 4.45 CPU-minutes against 4.09 for the bench of commit e40ecc5, the two run side by side on the same machine, and its sweep took 41,594 time steps against 37,128. A second run at af545ef beside the slow run took 3.95 CPU-minutes, so the spread between runs is as large as the study's cost. The printed figures at tt are unchanged but for fine_lsb_mhz (0.3653 to 0.3654). The 41 settings of the table moved by at most 0.045 LSB, the largest at band 7's code 128, which is now read after the study's 1-code step rather than after the 64-code step.

## Settling after a code step

The tank's frequency follows its amplitude after a code change, and the amplitude settles with the tank's Q. benches/dco_settling.py reruns the bench's settings on a run's own circuit with 7.5 ns waits and 1.5 ns windows, ordered in small steps (one band at a fixed fine code, or 64 fine codes, but for one step from band 7 fine 192 to band 8 fine 0), and takes the last window as the settled frequency (`python3 benches/dco_settling.py RUN OUT`, where RUN is a dco bench run folder of signoff sim). Its deck ran in ngspice with signoff's settings at tt, slow and fast, on the netlists that signoff sim wrote for the dco bench at commit e603e8b. The script itself then ran on the after runs of the comparison below at tt and slow (15.8 and 14.5 CPU-minutes) and gave the same largest errors, 0.93 and 3.49 LSB.

- Between 1.5 and 4.5 ns after a step, the frequency error decays with a time constant of 1.48 ns at tt, 1.83 ns at slow and 1.19 ns at fast (median over the steps).
- A band change that switches MIM units off settles more slowly, as the plates of those units recover through their 0.42/1 µm hold-down devices (failure note "DCO frequency crept for 10 ns after a band change"). The step from band 8 to band 7 at fine 255, which turns band bit 3 off and bits 0 to 2 on, is still 1.9 LSB (tt), 5.6 LSB (slow) and 0.65 LSB (fast) from its settled frequency in a 2 ns window after 3.5 ns.
- 64-code fine steps settle fastest: within 0.17 LSB (tt), 0.66 LSB (slow) and 0.07 LSB (fast) in the bench's window.
- At slow even the 7.5 ns wait is not enough: the last two windows of the band 8 to band 7 step differ by 1.4 LSB, and those of most band steps downward by 0.2 to 0.6 LSB.

The bench's sweep is therefore not settled to 0.1 LSB. Against the long sweep, its largest errors are 0.93 LSB at tt, 3.5 LSB at slow and 0.29 LSB at fast, all at fine 0 just after the full-scale fine step of an odd band (band 1 at tt and slow, band 11 at fast). The figures at slow carry the long sweep's own drift of up to 0.25 LSB at those settings.

The worst error over the small steps of the long sweep grows quickly as the wait or window is cut (LSB of band 7's fine step at each corner).

| Wait (ns) | Window (ns) | tt, band steps | tt, fine steps | slow, band steps | slow, fine steps | fast, band steps | fast, fine steps |
|---|---|---|---|---|---|---|---|
| 2.0 | 1.0 | 6.7 | 1.7 | 15.4 | 2.5 | 1.8 | 1.2 |
| 2.5 | 1.0 | 5.0 | 0.83 | 11.7 | 1.7 | 1.7 | 0.50 |
| 2.5 | 2.0 | 3.8 | 0.52 | 9.3 | 1.2 | 1.3 | 0.25 |
| 3.5 | 1.0 | 2.5 | 0.25 | 7.1 | 0.86 | 0.93 | 0.12 |
| 3.5 | 2.0 | 1.9 | 0.17 | 5.6 | 0.66 | 0.65 | 0.07 |
| 5.5 | 2.0 | 0.46 | 0.04 | 1.8 | 0.25 | 0.11 | 0.02 |

Every shorter wait or window in the table moves the worst steps by well over 0.1 LSB, away from the settled frequency, so none could keep the frequencies within 0.1 LSB of the bench's sweep. The bench therefore keeps its order, its 3.5 ns wait and its 2 ns window.

## Tried without gain

- Other orders of the settings. The small-step order above turns MIM units off on its way back up the bands, and at the bench's timing its worst step (band 8 to 7) is 1.9 LSB off at tt against 0.93 LSB for the bench's own order.
- A fit of an exponential approach to the cycle-by-cycle frequency from 1.5 to 4.5 ns after each step. A band step that turns units off has a second, slower tail, and the extrapolated frequencies missed the settled ones by up to 2.35 LSB at tt.
- Looser solver tolerances on the 29 ns deck at tt. reltol=2e-3 took 3.4 % fewer Newton iterations, vntol=1e-5 6 % fewer and abstol=1e-10 0.5 % fewer, and none gave a CPU time outside the spread of repeated runs on the shared machine. Each moved the frequencies by up to 0.008 LSB, so the bench keeps the default tolerances.

## Comparison

Before is the bench at commit e603e8b and after is the bench with the merged entry (benches/dco.py of commit 3ad9e23), each run with `signoff sim signoff/rioma.toml dco --corner CORNER` on the schematic. Both forms of a corner ran at the same time on the same machine, so that they shared its load. The CPU time is that of the whole command, ngspice included.

| Corner | Before (CPU-minutes) | After (CPU-minutes) | Largest frequency difference (LSB) | Printed figures |
|---|---|---|---|---|
| tt | 8.68 | 7.05 | 0.000 | the same |
| slow | 10.33 | 9.57 | 0.000 | the same |
| fast | 10.29 | 9.44 | 0.000 | the same |

The printed figures of each pair agree to their last digit (swing to 1 mV, DCO power to 0.01 mW, headroom to 1 mV), and the frequencies of the 41 settings agree within 0.0001 LSB. The CPU time of one deck varied by up to a quarter between runs on this shared machine: runs of the bench before the merge, two at a time, took 7.87, 7.46 and 10.99 CPU-minutes at tt, slow and fast earlier the same day. The merge saves 0.8 to 1.6 CPU-minutes a corner, and the bench stays near twice the 4 CPU-minutes asked of it (dco_run_time on the pending list).

Frequencies of every setting, before and after, with the difference in LSB of band 7's fine step at each corner (0.3653, 0.2577 and 0.4845 MHz):

| band | fine | tt before (GHz) | tt after (GHz) | tt (LSB) | slow before (GHz) | slow after (GHz) | slow (LSB) | fast before (GHz) | fast after (GHz) | fast (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 3.5542643 | 3.5542643 | +0.000 | 3.3815068 | 3.3815068 | +0.000 | 3.7049117 | 3.7049117 | +0.000 |
| 0 | 64 | 3.5272298 | 3.5272298 | +0.000 | 3.3642949 | 3.3642949 | +0.000 | 3.6659910 | 3.6659910 | +0.000 |
| 0 | 128 | 3.4994324 | 3.4994324 | +0.000 | 3.3463832 | 3.3463832 | +0.000 | 3.6272504 | 3.6272504 | +0.000 |
| 0 | 192 | 3.4711480 | 3.4711480 | +0.000 | 3.3277772 | 3.3277772 | +0.000 | 3.5887662 | 3.5887662 | +0.000 |
| 0 | 255 | 3.4429848 | 3.4429848 | +0.000 | 3.3088293 | 3.3088293 | +0.000 | 3.5512648 | 3.5512648 | +0.000 |
| 1 | 255 | 3.3994419 | 3.3994419 | +0.000 | 3.2651032 | 3.2651032 | +0.000 | 3.5093772 | 3.5093772 | +0.000 |
| 1 | 0 | 3.5076948 | 3.5076948 | +0.000 | 3.3359645 | 3.3359645 | +0.000 | 3.6579182 | 3.6579182 | +0.000 |
| 2 | 0 | 3.4633758 | 3.4633758 | +0.000 | 3.2938541 | 3.2938541 | +0.000 | 3.6129187 | 3.6129187 | +0.000 |
| 2 | 255 | 3.3574610 | 3.3574610 | +0.000 | 3.2231899 | 3.2231899 | +0.000 | 3.4688101 | 3.4688101 | +0.000 |
| 3 | 255 | 3.3168967 | 3.3168967 | +0.000 | 3.1821585 | 3.1821585 | +0.000 | 3.4297431 | 3.4297431 | +0.000 |
| 3 | 0 | 3.4198075 | 3.4198075 | +0.000 | 3.2515321 | 3.2515321 | +0.000 | 3.5690791 | 3.5690791 | +0.000 |
| 4 | 0 | 3.3782658 | 3.3782658 | +0.000 | 3.2116029 | 3.2116029 | +0.000 | 3.5271759 | 3.5271759 | +0.000 |
| 4 | 255 | 3.2777712 | 3.2777712 | +0.000 | 3.1428453 | 3.1428453 | +0.000 | 3.3918600 | 3.3918600 | +0.000 |
| 5 | 255 | 3.2399529 | 3.2399529 | +0.000 | 3.1047492 | 3.1047492 | +0.000 | 3.3553001 | 3.3553001 | +0.000 |
| 5 | 0 | 3.3377825 | 3.3377825 | +0.000 | 3.1723193 | 3.1723193 | +0.000 | 3.4862895 | 3.4862895 | +0.000 |
| 6 | 0 | 3.2990247 | 3.2990247 | +0.000 | 3.1349782 | 3.1349782 | +0.000 | 3.4471990 | 3.4471990 | +0.000 |
| 6 | 255 | 3.2033941 | 3.2033941 | +0.000 | 3.0680987 | 3.0680987 | +0.000 | 3.3198274 | 3.3198274 | +0.000 |
| 7 | 255 | 3.1680301 | 3.1680301 | +0.000 | 3.0324983 | 3.0324983 | +0.000 | 3.2855144 | 3.2855144 | +0.000 |
| 7 | 192 | 3.1911689 | 3.1911689 | +0.000 | 3.0490125 | 3.0490125 | +0.000 | 3.3155589 | 3.3155589 | +0.000 |
| 7 | 128 | 3.2146557 | 3.2146557 | +0.000 | 3.0656658 | 3.0656658 | +0.000 | 3.3464371 | 3.3464371 | +0.000 |
| 7 | 64 | 3.2380073 | 3.2380073 | +0.000 | 3.0820828 | 3.0820828 | -0.000 | 3.3776220 | 3.3776220 | +0.000 |
| 7 | 0 | 3.2611571 | 3.2611571 | +0.000 | 3.0981767 | 3.0981767 | +0.000 | 3.4090451 | 3.4090451 | +0.000 |
| 8 | 0 | 3.2244149 | 3.2244149 | +0.000 | 3.0618089 | 3.0618089 | +0.000 | 3.3723751 | 3.3723751 | +0.000 |
| 8 | 255 | 3.1337449 | 3.1337449 | +0.000 | 2.9978343 | 2.9978343 | +0.000 | 3.2522086 | 3.2522086 | +0.000 |
| 9 | 255 | 3.1006115 | 3.1006115 | +0.000 | 2.9647842 | 2.9647842 | +0.000 | 3.2199073 | 3.2199073 | +0.000 |
| 9 | 0 | 3.1890896 | 3.1890896 | +0.000 | 3.0280285 | 3.0280285 | +0.000 | 3.3364796 | 3.3364796 | +0.000 |
| 10 | 0 | 3.1549510 | 3.1549510 | +0.000 | 2.9947346 | 2.9947346 | +0.000 | 3.3021480 | 3.3021480 | +0.000 |
| 10 | 255 | 3.0684268 | 3.0684268 | +0.000 | 2.9325470 | 2.9325470 | +0.000 | 3.1885652 | 3.1885652 | +0.000 |
| 11 | 255 | 3.0372641 | 3.0372641 | +0.000 | 2.9013813 | 2.9013813 | +0.000 | 3.1581033 | 3.1581033 | +0.000 |
| 11 | 0 | 3.1215043 | 3.1215043 | +0.000 | 2.9621752 | 2.9621752 | +0.000 | 3.2684044 | 3.2684044 | +0.000 |
| 12 | 0 | 3.0892631 | 3.0892631 | +0.000 | 2.9303886 | 2.9303886 | -0.000 | 3.2361204 | 3.2361204 | -0.000 |
| 12 | 255 | 3.0069550 | 3.0069550 | +0.000 | 2.8708984 | 2.8708984 | +0.000 | 3.1285234 | 3.1285234 | -0.000 |
| 13 | 255 | 2.9775944 | 2.9775944 | +0.000 | 2.8417045 | 2.8417045 | +0.000 | 3.0997276 | 3.0997276 | +0.000 |
| 13 | 0 | 3.0578776 | 3.0578776 | +0.000 | 2.9000918 | 2.9000918 | +0.000 | 3.2043296 | 3.2043296 | +0.000 |
| 14 | 0 | 3.0275330 | 3.0275330 | +0.000 | 2.8702875 | 2.8702875 | +0.000 | 3.1738649 | 3.1738649 | +0.000 |
| 14 | 255 | 2.9489843 | 2.9489843 | +0.000 | 2.8130240 | 2.8130240 | +0.000 | 3.0717557 | 3.0717557 | +0.000 |
| 15 | 255 | 2.9212640 | 2.9212640 | +0.000 | 2.7855032 | 2.7855032 | +0.000 | 3.0444807 | 3.0444807 | +0.000 |
| 15 | 192 | 2.9401481 | 2.9401481 | +0.000 | 2.7993966 | 2.7993966 | +0.000 | 3.0686368 | 3.0686368 | +0.000 |
| 15 | 128 | 2.9593788 | 2.9593788 | +0.000 | 2.8134471 | 2.8134471 | +0.000 | 3.0934897 | 3.0934897 | +0.000 |
| 15 | 64 | 2.9786504 | 2.9786504 | +0.000 | 2.8274908 | 2.8274908 | +0.000 | 3.1185868 | 3.1185868 | +0.000 |
| 15 | 0 | 2.9978917 | 2.9978917 | +0.000 | 2.8414860 | 2.8414860 | +0.000 | 3.1439344 | 3.1439344 | +0.000 |
