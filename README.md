# Rioma

Rioma is a 3.2 GHz bang-bang digital PLL on SKY130 for 1.8 V ± 5 % and -40 to 125 °C. It is the transmit clock of a half-rate 6.4 Gb/s serializer. A low-noise receiver squares the 100 MHz differential board sine, a sense-amplifier flip-flop compares it with the LC DCO divided by 32, and logic at the reference rate steers the DCO's MIM and varactor banks. The fine bank's ΣΔ runs its second stage on ck_sd, the DCO divided by 8, so one fine LSB is held for 2.5 ns instead of a reference period.

```
 refp/refn --[rx]--ref--+--------------------------> clk  [rioma_ctrl]  regs
 100 MHz sine           +--> clk [bbpd] early ------>     en (async reset)
                               d ^   ^ db                 band[3:0]
            fb/fbb +-----------+   |        fb -->  fine_t[14:0], fine_b[3:0]
  [tspc_div16] <-- [cml_div2] <--+ |   ck_sd (DCO/8) --> [ΣΔ] |
                                 outp/outn <----------------- [dco] <- ib_dco
                 [coil] pi model |                              |
                                 +--> [obuf] --> ser_clk --> serializer clock entry
  [bias] en -> ib_rx, ib_dco, ib_div
```

## Results

Every figure below says where it comes from: the model (rioma_ctrl closed around the real-number plant, with parameters from block simulations at the corner), the extracted front end (the drawn receiver and detector, capacitance only), the schematic (every other block), the transistor loop (schematic blocks with the extracted front end), or the routed logic (the OpenROAD flow with extracted parasitics). Random jitter and phase noise are estimates from simulated sensitivities and device noise. Unless a table names another run, the figures come from the CI run of commit 97211d8 in a clean clone (`.ci/run`, 8 cores, an empty HOME, nothing else on the machine), whose build/signoff/rioma/spec folders hold each bench's log. Rows not yet met stand in signoff/pending, and doc/datasheet.md gives the IP's pins, registers and parameters.

### The specification's rows

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| output range, lowest frequency | at most 3.12 GHz | 3.0445 GHz | fast | schematic, dco bench | met |
| output range, highest frequency | at least 3.28 GHz | 3.3815 GHz | slow | schematic, dco bench | met |
| overlap of adjacent bands | at least 20 % | 37.34 % | slow | schematic, dco bench | met |
| lock from enable | at most 20 µs | 13.03 µs | slow | model | met |
| tracking bandwidth, worst fraction and reference | 1 to 3 MHz | 1.21 MHz (slow), 2.58 MHz (fast) | slow, fast | model | met |
| peaking, worst fraction and reference | at most 1 dB | 0.77 dB | slow | model | met |
| random jitter, 10 kHz to 50 MHz (estimate) | at most 2.0 ps (stretch 1.5) | 0.197 ps | slow | model, noise budget | met |
| limit-cycle jitter, worst fraction | at most 4 ps (stretch 2) | 1.73 ps | fast | model | met |
| receiver additive jitter (estimate) | at most 400 fs | 260.7 fs | slow | extracted front end, rx bench | met |
| serializer clock duty | 46 to 54 % | 52.38 % | slow | schematic, obuf bench | met |
| serializer clock duty, 20 mismatch samples | 46 to 54 % | 52.99 % | slow | schematic, obuf bench | met |
| serializer clock duty, 20 mismatch samples, 0.44 Vpp tank (project row) | 46 to 54 % | 46.88 % | slow at -40 °C | schematic, obuf bench | met |
| power at tt | at most 50 mW | 15.18 mW | tt | transistor loop | met |
| lock on transistors, tt and every corner | locked | locked | tt, slow, fast | transistor loop | met |
| DCO cycles in each reference cycle | 32 | 32 | every corner | transistor loop | met |
| settling time, model against transistors | at most 20 % | 8.0 % | slow | transistor loop and model | met |
| step bandwidth, model against transistors | at most 20 % | 6.0 % | tt | transistor loop and model | met |
| logic bench failures | 0 | 0 (four listed misses) | | model | met |
| unknown outputs after reset | 0 | 0 | | Icarus | met |
| route violations | 0 | 0 | | routed logic | met |
| setup slack, slow and fast, 5 % derate | at least 0 | +0.044 ns | ck_sd | routed logic | met |
| hold slack, slow and fast, 5 % derate | at least 0 | +0.109 ns | | routed logic | met |
| detector decisions of the wrong sign at 5 ps (lock row) | 0 | 18 | tt | extracted front end, bbpd bench | open |
| dithered fine code against its static mean (project row) | at most 0.1 LSB | 1.75 LSB | slow | schematic, dco bench | open |
| logic power at tt (project row) | at most 5 mW | 6.97 mW | tt | routed logic | open |
| model against budget, random jitter (project row) | at most 20 % | 33.2 % | fast | model, noise budget | open |
| locked cycles past 20 ps in the model (project row) | 0 | 34,619 | slow | model | open |

### Loop model (model bench)

At its corner the model bench measures a short DCO table, runs a cold start without noise at each reference frequency, then measures the DCO's impulse sensitivity and noise at each reference's own band and code, the receiver's noise, the detector's offset, aperture and noise with fb and fbb through copies of the divider's drivers, and the divider's delay and jitter from their own .noise runs, and runs the model from enable at 97.5, 100 and 102.5 MHz. The limit cycle is the worst over 16 fractions of the fine level, and bandwidth and peaking the worst over four fractions (0.002, 0.125, 0.5 and 0.995 LSB above a whole code) read from the tones themselves, averaged over four seeds. Each figure is the worst of every reference and fraction, printed with them (CI run of 97211d8).

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| lock from enable (µs) | 20 | 12.71 | 13.03 | 12.53 |
| tracking bandwidth, least and most (MHz) | 1 to 3 | 1.66, 2.20 | 1.21, 1.51 | 1.85, 2.58 |
| peaking (dB) | 1 | 0.60 | 0.77 | 0.66 |
| random jitter 10 kHz to 50 MHz, noise budget (ps rms, estimate) | 2.0 | 0.156 | 0.197 | 0.142 |
| the same with both ΣΔ stages' rounding and the decisions' quantization (ps rms) | | 0.238 | 0.263 | 0.240 |
| jitter of the time-domain model, and with an ideal fine DAC (ps rms, estimate) | | 0.274, 0.203 | 0.259, 0.243 | 0.315, 0.195 |
| model against budget, the worse of the two (%) | 20 | 17.5 | 1.6 | 33.2 |
| model against budget with an ideal fine DAC (%) | | 3.5 | 1.3 | 6.6 |
| limit cycle, noiseless, worst fraction (ps pp) | 4 (stretch 2) | 1.48 | 1.19 | 1.73 |
| phase error at the detector, with noise (ps rms) | | 0.49 | 0.59 | 0.52 |
| locked cycles with a phase error past 20 ps | 0 | 0 | 34,619 | 0 |

The tracking gain is β·LSB time = 0.083 ps (TRIM 280), re-sized for the ΣΔ at ck_sd, whose two stages raise the detector's σ and the loop's delay. The random jitter row holds device noise alone. The ideal-DAC mode drives the DCO with the exact level that the loop asks for, so it compares device noise apart from the ΣΔ's rounding; with the rounding the model's jitter exceeds the budget at fast, whose two stages the budget carries as white errors (noise_agreement on the pending list). At slow the detector's decision point lies about 21.5 ps from zero, so the loop locks with a static phase error past the model's 20 ps lock check (model_lock_error). The limit cycle reached 2.57 to 2.68 ps pp near a whole code with the ΣΔ at the reference rate, and is now at most 1.73 ps, over the plan's 0.8 ps target (limit_cycle_target). doc/model.md describes the model and doc/noise.md the noise budget, with the phase noise by source at tt in doc/plots/phase_noise_tt.png, written from the model bench's output by benches/plot_noise.py.

### Logic bench (model)

The logic's self-checking bench closes rioma_ctrl around the model's plant, which now gives ck_sd at DCO/8, with the DCO tables of dco bench runs at tt, slow, fast and tt at -40 and 125 °C (tests/cases/dco_table_*.csv, written by benches/dco_table.py), and with the model bench's short table at slow. Cold starts lock in 11.9 to 13.1 µs at the three reference frequencies with every table, each only after two whole lock windows in tracking. A target above band 0 raises cal_fail, a reference step from 97.5 to 102.5 MHz drops lock and relocks at the new frequency, a 5 LSB frequency error never locks, a window whose fb count is off by 3 keeps lock low, a target between two bands whose step is about 160 LSB keeps its band after one walk and locks in 15.2 µs, a slow drift from -40 to 125 °C walks the band four times in tracking without a search, and a code override held for 10 µs and released in tracking at tt, slow and fast, or in any start-up state at tt, relocks at most 12.3 µs after the release, the worst of 12 release phases each (`make override-sweep`, doc/logic.md). The rtl bench prints failures = 0 (CI run of a8c7781).

After lock, a run of 32 equal decisions drops lock into a return gear (β = 1 LSB, α = 1/8 LSB) and the ladder, and the loop acquires again in its band when that cannot take the disturbance up. cal_fail never rises after lock, except when a code override's release is followed by 4096 cycles without lock. Each recovery case starts from lock at tt and 100 MHz (model with the schematic DCO table, rtl bench of the CI run of 97211d8):

| disturbance after lock | relock (µs) | largest phase error (ps) | path |
|---|---|---|---|
| 100 ps reference phase step | 6.0 | 100 | return gear |
| DCO +5 and -5 LSB | 9.6 to 10.1 | 282 | return gear |
| DCO +30 and -30 LSB | 11.0 | 4959 | acquisition again |
| reference +0.07 % | 20.3 | 4959 | acquisition again |
| DCO +100 and -100 LSB | 20.3 to 22.8 | 5052 | acquisition again, and a band walk for +100 |
| reference -1 % | 23.1 | 5000 | acquisition again and a band walk |

The reference step of +0.07 % relocked through the return gear in 9.6 µs with the ΣΔ at the reference rate and now takes the path through acquisition, because the return gear's loop, with the ck_sd stage's extra delay, slips cycles before it takes the step up. Three cases fail and stay in the bench as listed misses (tests/rtl/listed_misses.txt): the drift of the whole temperature range within 40 µs loses lock, because the DCO moves about 130 MHz over the range, far faster than the tracking integrator can follow (doc/failures/dco-temperature-drift.md), and at slow the trim ends 33.5 and 26.4 ps from the lock point at 97.5 and 102.5 MHz against the bench's 20 ps, because the acquisition's mean level lies one to two LSB from the lock level there (lock follows in both). The control bench's delay test is a fourth listed miss: a decision reaches the banks 11.3 to 14.0 ns after its ref edge over every phase of ck_sd, about 12.4 ns in lock, against the plan's 11 to 13.5 ns. doc/logic.md lists every case with its figures.

### Closed loop on transistors (loop bench, split run)

The whole transistor loop takes 42 to 67 minutes a corner, so the loop bench runs the specification's split run. Short DCO runs and a held run on the loop's own deck set the preset, with the held run's frequency from the tank's own zero crossings. The settling run has the bias and the extracted front end as transistors with rioma_ctrl and a behavioural oscillator and divider, fitted at the corner, in d_cosim, and drives copies of the divider's own fb and fbb drivers, so it shares the transistors' decision point. The transistor cycles then run on transistors alone, started in lock from the settling run's state, with a 20 ps reference step after the first, and the model predicts the same cycles. The run is as long as a recovery 20 % slower than the model's needs, and never shorter than ten cycles. The step response is taken against the board's phase, with the receiver's change of delay since the first judged edge added back. Preset β is 4 LSB and α = β/64.

The logic in both runs takes ck_sd, from the behavioural oscillator in the settling run and from the divider's own ck_sd node through an adc_bridge in the transistor cycles, which clocks only the code's changes. The model that the transistor cycles are compared with takes its fine gain from the bench's three-fine-code DCO run and its decision point from a detector search through copies of the divider's drivers, never from the runs it is compared with, so the tracking bandwidth is checked against the transistors only through the model. These figures come from the CI run of commit 97211d8, with the extracted front end and the other blocks as schematics.

| figure | tt | slow | fast |
|---|---|---|---|
| locked (settling run and transistor cycles) | 1 | 1 | 1 |
| transistor cycles run | 10 | 12 | 10 |
| count errors | 0 | 0 | 0 |
| power of every analog block (mW), limit 50 at tt | 15.18 | 14.08 | 17.70 |
| detector decision point, settling run and search (ps, fb's time after ref) | -7.26, -7.40 | -23.04, -23.47 | +1.58, +1.99 |
| settling time, transistors and model (ns) | 53.1, 56.5 | 69.7, 75.3 | 49.6, 50.4 |
| settling time, model against transistors (%), limit 20 | 6.3 | 8.0 | 1.5 |
| step bandwidth, transistors and model (MHz) | 8.36, 8.85 | 6.14, 6.34 | 10.08, 10.15 |
| step bandwidth, model against transistors (%), limit 20 | 6.0 | 3.3 | 0.7 |
| largest difference, model against transistors, cycle by cycle (ps) | 2.06 | 1.96 | 0.65 |
| CPU-minutes of the bench | 5.4 | 5.2 | 6.6 |

The fine-bank drivers switching at ck_sd's rate add under 0.02 mW, and the divider's ck_sd buffer about 0.06 mW. The DCO deck settles into one of two states 13 to 18 LSB apart at one code depending on its start (doc/failures/loop-dco-start-state.md, dco_start_state on the pending list); the runs above started in the state that the short DCO runs fitted.

In the CI run of commit f747060 the slow corner formed neither agreement figure: the settling run's ideal fb edges put the decision point 5 ps from the transistors', the held run read the DCO 0.8 LSB high, and the receiver's delay was still growing by 9 ps over the cycles. doc/failures/loop-slow-step-recovery.md records each attempt. doc/plots/lock_tt.png shows the settling run and the ten transistor cycles at tt (release run of b6a5401).

#### Run time of the split run

Nearly all of the bench's time goes to its transistor decks. We timed each run from its run folder's file times, in signoff sim at tt before and after the cuts below (commits e603e8b and a06ec6a), and at slow and fast after them (commit 55c65ad). Other benches shared the eight cores at a load of 7 to 14 throughout, which moved the times of unchanged runs by up to 30 %, so the table also gives each run's time points.

| run | deck | simulated at tt (ns) | time points at tt | tt before (min) | tt after (min) | slow after (min) | fast after (min) |
|---|---|---|---|---|---|---|---|
| band scan | DCO | 25, now 21 | 4,026, now 3,386 | 1.07 | 1.04 | 1.06 | 1.23 |
| three fine codes | DCO | 44 | 7,060 | 1.58 | 2.06 | 1.78 | 2.05 |
| held run | loop | 55, now 35 | 9,193, now 5,865 | 3.77 | 2.74 | 2.24 | 3.28 |
| calibration run | settling | 37 | 6,085 | 0.13 | 0.16 | 0.14 | 0.18 |
| settling run | settling | 577 | 94,544 | 1.81 | 2.86 | 1.92 | 2.31 |
| ten transistor cycles | loop | 120 | 20,020 | 8.43 | 9.82 | 7.06 | 10.27 |
| whole bench (CPU-minutes) | | | | 16.1 | 17.2 | 13.7 | 18.7 |

At the rates of the run before, the cuts take 1.5 minutes off at tt, about 9 %. Run side by side at tt under the same load, commit e603e8b took 19.5 CPU-minutes and d02a0c5 took 17.7, with the same figures as a06ec6a. Before the cuts the bench took 16.7 CPU-minutes at slow and 23.3 at fast in runs beside the tt runs. The bench is still over its share (loop_run_time on the pending list). What we measured:

- The ten cycles' first judged edge lies 24 ns into the run. The board waits 10.6 ns, and its first ref edge, on which the logic takes no decision, comes 13.3 ns before the second. In the held run at tt, fb - ref still moves by 3.7 ps in the reference cycle from 13 ns and by 0.8 ps in the one from 23 ns, once the held code's own drift is taken out. At slow the tank runs 0.61 LSB fast from 12 to 17 ns and 0.17 LSB fast from 17 to 22 ns. The start delay therefore stays between one and two periods.
- The held run's 5.5 cycles served a drift fit over four cycles that no figure used. The start delay needs the fb edge up to two periods after the first decision (33.4 ns at slow), so the run now ends at 35 ns. The tank frequency fitted from 18.4 to 35 ns lies 0.001, 0.030 and 0.002 LSB from the fit to 55 ns at tt, slow and fast, within the 0.1 LSB that the settling run's oscillator needs. The divider delay still settles and reads 0.6 ps (tt) and 1.1 ps (slow) shorter over two fb edges than over four. Edge rates, driver delays and the fbb skew are unchanged to 0.01 ps.
- A 2 ns window instead of 3 ns moves the band scan's fitted band by 0.003 (7.40 at tt, 3.43 at slow). Two scan bands (5 and 10) would put slow in band 4 instead of 3, because 1/f² bends by 0.1 band over the bank, so the scan keeps four bands.
- At slow a 64-code step still reads 0.18 LSB fast after 8 ns, so every fine code keeps its 10 ns.
- A save list of the written waves gave identical data and no change of CPU time beyond the spread of repeated runs (6 ns of the held deck took 20.6 and 24.4 s with it and 20.9 and 22.7 s without).
- Every deck keeps trap. The DCO, held and cycle decks read the tank's frequency and keep 6.25 ps, 50 steps a DCO cycle, and no deck measures jitter. The settling deck at 12.5 ps, with its calibration at 6.25 ps, took half the time points but only a third less CPU time, and moved the decision point from -7.01 to -8.01 ps and the lock cycle from 9 to 14, so it keeps 6.25 ps.
- KLU still stops the held deck 2.0 ns in at tt, with a fine-bank varactor's cosh out of range.
- A loop deck spends about 11 s before its first time step (6.6 s reading and expanding the netlist, 4.9 s in the operating point) and then about 16 ms a time point, three quarters of it in device evaluation (ngspice rusage over 3 ns of the held deck).
- The held run's first cycles repeat the ten cycles' start-up at a neighbouring code, but the settling run, which sets the ten cycles' preset and start, needs the held run first, so the two cannot be one run.

With the shorter held run the slow settling run stopped at its integrator check (rebuilt as 190.93, the logic shows 191). At edge 28 the phase error lay on the decision point (-23.1 ps), and early was still crossing mid-supply at ref's falling edge, where the logic samples it. The bench read 0 and the logic took 1. The settling run now reads each decision from the logic's first one on back from the code that the logic sets an edge later, which lies β above or below its integrator. The two readings agree at every edge of the tt run and of the earlier slow and fast runs, so tt is unchanged by it.

Figures at tt before and after the cuts (same machine, commits e603e8b and a06ec6a):

| figure | before | after |
|---|---|---|
| dco_deck_offset_lsb | -0.589 | -0.59 |
| lsb_time_ps | 1.148 | 1.148 |
| divider_delay_ps | 292.9 | 292.3 |
| ref_rise_ps | 160 | 160 |
| locked | 1 | 1 |
| count_errors | 0 | 0 |
| judged_cycles | 10 | 10 |
| power_mw | 15.117 | 15.117 |
| settle_error_pct | 3.7 | 3.9 |
| bw_error_pct | 0.2 | 0.1 |
| transistor_settle_ns | 50.58 | 50.531 |
| transistor_bw_mhz | 8.53 | 8.53 |
| receiver_drift_ps | 0.98 | 0.98 |
| model_difference_ps | 1 | 1 |
| model_settle_ns | 52.474 | 52.481 |
| model_bw_mhz | 8.54 | 8.54 |
| preset_error_lsb | 0 | 0.001 |
| settled_level_error_lsb | -0.562 | -0.562 |
| settling_locked | 1 | 1 |
| settling_cycles | 9 | 9 |
| detector_point_ps | -7.01 | -7.01 |
| detector_aperture_ps | 0.5 | 0.5 |
| first_error_ps | -12.88 | -12.98 |
| settled_error_ps | -12.86 | -12.87 |
| run_minutes | 16.9 | 18.8 |
| cpu_minutes | 16.1 | 17.2 |

`make loop-full CORNER=...` runs the whole transistor loop from the same start through lock and the step. It was run once at each corner with the schematic front end and the detector before its hysteresis fix, and locked at every corner. It has not been run on the extracted front end:

| figure (whole transistor loop) | tt | slow | fast |
|---|---|---|---|
| lock rule met at cycle | 9 | 16 | 5 |
| count errors | 0 | 0 | 0 |
| power (mW) | 14.07 | 13.15 | 16.20 |
| settling after the 20 ps step (ns) | 88.1 | 107.9 | 30.1 |
| step bandwidth (MHz) | 9.12 | 6.51 | 13.25 |
| wall minutes | 48.3 | 42.1 | 66.9 |

### Front end (drawn, extracted)

The receiver and the detector are drawn together as the front end by layout/frontend.tcl, a Magic script that places the kit's device generators and every wire (doc/frontend_layout.md, doc/plots/frontend_layout.png). `make build` draws it, extracts it with `signoff extract` and merges the fingers that Magic writes as separate devices into one instance each (layout/merge_fingers.py), which made the extracted block as fast to simulate as its schematic. Both configurations simulate that netlist. The receiver's sizes come from the design-space sub-sampling of `make rx-sizing` (doc/rx_sizing.md): a grid of 81 points at five corners, interpolated with SciPy, picks the lowest power that holds the 250 fs design target at tt, slow, fast and both crossings.

From the CI run of commit bbaa737 (rioma_frontend.toml and rioma.toml), extracted front end, with the same figures as the run of f747060. Jitter is an estimate from .noise at the detector's own threshold over ref's slope there.

| figure | tt | slow | fast |
|---|---|---|---|
| receiver additive jitter, 800 mVpp sine (fs), limit 400 | 187.3 | 260.7 | 147.1 |
| the same on the schematic, sizing note (fs), design target 250 | 175.3 | 246.3 | 138.7 |
| ref's threshold at the detector (mV) and slope there (V/ns) | 859, 10.86 | 869, 9.46 | 875, 10.62 |
| receiver delay, pins to ref (ps) | 825 | 944 | 669 |
| front end power, receiver and detector (mW), receiver budget 5 | 5.68 | 5.12 | 6.80 |
| detector decision point, d and db through the divider's drivers (ps of fb's lead), CI run of 97211d8 | +7.7 | +27.55 | -3.15 |
| detector hysteresis (ps), limit ±0.3, CI run of 97211d8 | 0 | 0 | 0.2 |
| decisions of the wrong sign at 5 ps and more, CI run of 97211d8 | 18 | 6 | 0 |
| clock to early (ps) | 730 | 1202 | 530 |

The drawn block has zero DRC errors in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, covers 32,861 µm² and carries 1,785 fF of wiring capacitance, and the planted layout fault (an unjoined gate strap) fails LVS. rioma_frontend.toml ends SIGNOFF PASS.

The bbpd bench now drives d and db through two copies of the divider's own output drivers with the loop's loads, from inputs shaped like the divider's second coupled pair, where it drove them from 30 ps sources through 300 Ω and found the point within 1.25 ps of zero. Its point now lies within 0.7, 4.5 and 1.5 ps of the loop bench's search at tt, slow and fast, and at tt and slow it misses detector_sign, which waits for the detector's mend (doc/failures/bbpd-divider-drivers.md). The front end draws more than the receiver's 5 mW budget at fast, because the 250 fs target at fast and hot needs the copy and buffer current (doc/failures/rx-fast-hot-edge.md). The extraction moved the detector's decision point by 12 to 30 ps, which larger trim capacitors took back (doc/failures/bbpd-extracted-offset.md), and the latch outputs' coupling to set and reset gave 0.5 to 1 ps of hysteresis until they were routed apart (doc/failures/bbpd-extracted-memory.md).

### Blocks (schematic)

| block | bench | figure | tt | slow | fast |
|---|---|---|---|---|---|
| dco | dco | lowest frequency, band 15 fine 255 (GHz), limit 3.12 | 2.9213 | 2.7855 | 3.0445 |
| dco | dco | highest frequency, band 0 fine 0 (GHz), limit 3.28 | 3.5543 | 3.3815 | 3.7049 |
| dco | dco | least overlap of adjacent bands (%), limit 20 | 58.15 | 37.34 | 69.41 |
| dco | dco | fine LSB in band 7 (MHz) | 0.365 | 0.258 | 0.485 |
| dco | dco | band step (MHz) | 37.1 | 36.0 | 37.4 |
| dco | dco | tank swing over all settings (Vpp) | 1.31 to 1.59 | 1.02 to 1.52 | 1.49 to 1.69 |
| dco | dco | DCO power, most (mW) | 5.87 | 5.83 | 6.38 |
| cml_div2 + tspc_div16 | div | ratio at 3.12 and 3.28 GHz | 32 | 32 | 32 |
| cml_div2 + tspc_div16 | div | fb duty (%) | 49.51 | 49.38 | 49.59 |
| cml_div2 + tspc_div16 | div | DCO cycles in each ck_sd cycle | 8 | 8 | 8 |
| cml_div2 + tspc_div16 | div | power with the ck_sd buffer (mW), limit 2 | 1.25 | 1.24 | 1.38 |
| dco | dco | dithered fine code at ck_sd's rate against its static mean (LSB), limit 0.1 | 1.15 | 1.75 | 0.71 |
| obuf | obuf | serializer clock duty (%), limit 50 ± 4 | 50.60 | 52.38 | 48.90 |
| obuf | obuf, 20 mismatch samples | duty range (%) | 48.87 to 50.84 | 51.67 to 52.99 | 48.44 to 49.17 |
| obuf | obuf, slow corner at -40 °C with 0.6 Vpp (row duty_cold_swing) | duty (%) | | 48.53 | |
| obuf | obuf, slow corner at -40 °C with 0.44 Vpp, 20 mismatch samples (row duty_cold_mismatch) | duty range (%) | | 46.88 to 48.87 | |
| obuf | obuf | power with the clock entry (mW) | 3.62 | 3.15 | 4.33 |

From the CI run of commit 97211d8. The fine bank is built of 15 thermometer units of 16 minimum varactors and binary units of 8, 4, 2 and 1, one instance a unit and side. At tt and 1.8 V the DCO runs about 130 MHz lower at 125 °C than at -40 °C at the same code (doc/failures/dco-temperature-drift.md). The output buffer's first stage has low-threshold PMOS since the crossing run, which loads each tank node with about 15 fF in place of 4 fF and moved the DCO's frequencies 3 to 6 MHz down. doc/dco.md describes the dco bench, how far its frequencies are from settled and where its run time goes. The obuf rows are from `signoff sim signoff/rioma.toml obuf` at commit afb1272, whose third and output stages hold the duty at ss, 1.71 V, -40 °C under mismatch (doc/failures/obuf-cold-mismatch.md); its first two stages, and so the DCO's load, are those of the dco rows.

### Logic flow (OpenROAD, routed and extracted)

flow/flow.py runs the kit's stock OpenROAD-flow-scripts on rioma_ctrl for sky130hd with flow/config.mk and flow/rioma_ctrl.sdc, and the flow bench prints the worst of the slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, -40 °C) Liberty views with a 5 % derate. ref and fb are constrained at 102.5 MHz as two asynchronous clocks, and ck_sd at 2.439 ns (DCO/8 at 3.28 GHz) as a clock of its own, with the entries' crossing held to 3.5 ns and the toggle to 2.0 ns (doc/flow.md). Yosys's generic synthesis of the logic (`make synth-count`) gives 3,902 cells, over the plan's 3,500 (logic_cells on the pending list), and the flow maps it into 5,183 cells of the kit.

| figure | value | limit |
|---|---|---|
| route violations (both views, one routed block) | 0 | 0 |
| worst setup slack, 5 % derate, ref / ck_sd / fb (ns) | +0.352 / +0.044 / +6.470 | at least 0 |
| worst hold slack, 5 % derate (ns) | +0.109 | at least 0 |
| cells at the typical view, without fill, taps, decaps and diodes | 5,183 | |
| power at tt, simulated activity, worst of four references (mW) | 6.97 (ref 5.17, ck_sd 1.65, fb 0.16) | 5 (project row) |
| the same by group: flip-flops, clock trees, logic (mW) | 3.60, 2.49, 0.88 | |
| power at tt, vectorless estimate (mW) | 11.8 | |
| CPU and wall time of the flow bench | 10.52 CPU-minutes, 6.98 minutes | 20 CPU-minutes (plan) |

From the flow bench of the CI run of commit a8c7781 (routed block, parasitics extracted by the flow). The power row takes its activity from gate-level runs of the routed netlist around the plant, from enable at tt to 2,000 cycles after lock, at four references 100.0000 to 100.0087 MHz that step the fine level by a quarter of an LSB each. The ΣΔ's second stage on ck_sd took the logic from 5.10 to 6.91 mW (CI run of 97211d8), and the code override's release into acquisition to 6.97 mW, and a kit clock gate on each written register word, tried on an earlier cut, gave 6.23 mW and was not taken (logic_power on the pending list). The first runs of the ck_sd logic missed setup at the slow view by up to 1.65 ns in the ck_sd stage and across the crossing, which the RTL's registered carry and entry decode mended (doc/logic.md, doc/flow.md). The IP's power at tt with the logic is 15.18 mW of analog blocks (transistor loop) and 6.97 mW of logic, 22.2 mW in all.

### Crossings (make crossings, outside CI)

`make crossings` runs each block's shortest bench once at the four crossings that the specification's ranges allow, through crossings/rioma_crossings.toml, and signoff judges every figure that has a row. doc/crossings.md holds every figure with its run. The results below are from the run at commit 1a15ade on 2026-12-21 (37.8 CPU-minutes, 19 minutes of wall time), with the rx and bbpd benches on the extracted front end and every other block on the schematic.

| corner | process | supply (V) | temperature (°C) | resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high |
| fast_hot | ff | 1.71 | 125 | low |
| slow_rc_low | ss | 1.71 | 125 | low |
| fast_rc_high | ff | 1.89 | -40 | high |

| block, bench | figure | limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|---|
| dco | lowest frequency (GHz) | at most 3.12 | 2.8424 | 2.9430 | 3.0436 | 2.7887 |
| dco | highest frequency (GHz) | at least 3.28 | 3.5333 | 3.5072 | 3.5772 | 3.5049 |
| dco | least band overlap (%) | at least 20 | 49.97 | 71.04 | 49.67 | 64.33 |
| dco | tank swing inside 3.12 to 3.28 GHz (Vpp) | | 0.611 to 0.726 | 1.564 to 1.746 | 1.732 to 1.876 | 0.758 to 0.902 |
| rx | additive jitter (fs, estimate) | at most 400 | 209.8 | 250.8 | 220.4 | 187.8 |
| rx | front end power (mW) | | 3.87 | 7.37 | 6.47 | 4.94 |
| bbpd | bench result | | failed | failed | failed | failed |
| bbpd | decision point, widened copy of the deck (ps) | | +40.0 | -38.0 | -34.3 | +15.8 |
| div | ratio | 32 | 32 | 32 | 32 | 32 |
| obuf | duty, 1.2 Vpp tank (%), commit afb1272 | 46 to 54 | 47.46 | 52.84 | 52.36 | 49.05 |
| obuf | duty, 0.6 Vpp tank at -40 °C (%), commit afb1272 | 46 to 54 | 48.53 | 48.22 | 48.62 | 48.36 |
| bias | ib_dco (µA) | | 11.97 | 31.65 | 30.31 | 11.75 |

Two blocks failed at the crossings in the first run (commit fe26a39):

- The output buffer gave no serializer clock at slow_cold with the 0.6 to 0.73 Vpp that the DCO swings there, because ib_dco falls to 12 µA. Its first stage now has low-threshold PMOS (doc/failures/obuf-crossing-swing.md), and the row duty_cold_swing keeps the case in CI (the slow corner at -40 °C with 0.6 Vpp).
- The bbpd bench ends at its first ramp at every crossing, because the detector's decision point lies 16 to 40 ps from zero there, outside the ramp's ±8 ps, and detector_sign is missed. The data path is 43 to 120 ps slower than the clock path, so the latch decides while its inputs still move, and the shifts from process and from temperature or passives add at the crossings. A mend changes the drawn detector, and the case stands on the pending list (crossing_detector_offset).

The model and loop benches and the buffer's mismatch samples were not run at the crossings.

### Planted faults

Each fault is a slip that a designer could make, kept as a patch in tests/faults whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project and reruns the row that must catch it at every corner that row is judged at. The CI run of b6a5401 caught all four (faults 3 of 3 in rioma, LVS in rioma_frontend). The caught figures below come from `signoff sim` on patched copies (doc/faults.md), the obuf ones on the buffer of commit afb1272: model bench on schematic blocks with the extracted front end, obuf bench on the schematic, rtl bench on the model.

| fault | slip | caught by | caught figure (tt, slow, fast) |
|---|---|---|---|
| band_bits_crossed | the drivers of band bits 1 and 3 take each other's input in the DCO, so the bands fall out of order | lock_time (model bench) | no lock within 8192 cycles: 84.02, 84.02 and 81.92 µs |
| output_stage_widths | the output buffer's last pull-up takes the pull-down's width | duty (obuf bench) | 72.33, 91.15 and 66.31 % (commit afb1272) |
| single_lock_window | the lock detector raises lock on the first good window in tracking instead of two in a row | logic_bench (rtl bench) | failures = 17 on the lean logic (rtl bench on a patched copy of commit 792be13) |
| gate_link | the strap that joins the interleaved gate pads of the front end's input pair left out of the Magic script | LVS (rioma_frontend.toml) | LVS mismatch |

### Open items

signoff/pending lists every figure not yet met with its best figure, and CI prints it. In short:

| key | what is open |
|---|---|
| rioma:spec:logic_power | the routed logic's power at tt is 6.97 mW against the plan's 5 mW since the ΣΔ's second stage runs at DCO/8; a clock gate on each written register word gave 6.23 mW on an earlier cut and was not taken |
| rioma:spec:detector_sign | driven through the divider's own drivers, as in the loop, the detector decides at +7.7 ps of fb's lead at tt and +27.6 ps at slow, so 5 ps leads give wrong decisions; the mend is the detector's alike clock and data paths |
| rioma:spec:dco_dither | the fine code dithered at ck_sd's rate runs 1.1 to 1.8 LSB fast of its mean where a thermometer unit swaps with the binary bits, against 0.1 LSB |
| rioma:spec:model_lock_error | at slow the detector's decision point about 21.5 ps from zero places the locked phase past the model's 20 ps lock check |
| rioma:spec:noise_agreement | with the ΣΔ's rounding the model's jitter exceeds the budget by about 33 % at fast; with an ideal fine DAC (device noise alone) they agree within 7 % |
| limit_cycle_target | the limit cycle at the worst fraction is 1.2 to 1.7 ps pp, within the 4 ps row and the 2 ps stretch, over the plan's 0.8 ps target |
| logic_cells | 3,902 generic cells against the plan's 3,500 |
| dco_start_state, dco_sweep_settling | the DCO deck settles into one of two states 13 to 18 LSB apart depending on its start, and its sweep's wait leaves some frequencies unsettled |
| dco_temperature_drift, drift_case_gear | the DCO's drift over temperature exceeds a band's fine range, and the logic bench's slow drift case runs the tracking gear 64 times faster |
| rx_power_budget | the front end draws 6.80 mW at fast against the receiver's 5 mW budget |
| detector_threshold, crossing_detector_offset | the detector's decision point follows the shape of fb's edges, +27.6 ps at slow and 16 to 40 ps at the crossings |
| dco_slow_swing, dco_crossing_swing, bias_spread | the tank swings under its 1.2 Vpp design window at slow toward full fine code and at the cold crossings, where ib_dco falls to 12 µA |

## Running it

| command | what it does |
|---|---|
| `make test` | installs the Python packages, builds the logic and runs every test (pytest, which also runs the short Icarus logic benches, the model's known-answer runs in Icarus and Verilator and the d_cosim smoke deck; the closed-loop logic bench runs in the rtl bench) |
| `make loop` | runs the split loop bench at tt and writes doc/plots/lock_tt.png |
| `make loop-full CORNER=tt` | runs the whole transistor loop through lock and the 20 ps step (about 40 to 70 minutes) |
| `make model` | runs the model bench at tt |
| `make synth-check` | synthesises rioma_ctrl with Yosys and fails on a latch, a multiple driver or more than 3,500 generic cells (`make synth-count` prints the count) |
| `make dco-tables` | reruns the dco bench at the corners and at -40 and 125 °C and rewrites the tables in tests/cases |
| `make layout` | draws the front end in Magic, extracts it and merges its fingers into build/layout/frontend_extracted.spice (part of `make build`) |
| `make rx-sizing` | runs the receiver's sizing grid at five corners, the pick and the check against fresh runs (about 230 CPU-minutes), into build/rx_sizing |
| `make flow` | runs the logic through the kit's stock OpenROAD flow into build/flow and redraws doc/plots/logic_layout.png (about 30.3 CPU-minutes) |
| `make override-sweep` | repeats the logic bench's code override cases at 12 release phases each and prints the worst relock with its spread, outside CI (about 9 CPU-minutes) |
| `make crossings` | runs each block's shortest bench once at the four crossing corners of crossings/rioma_crossings.toml, outside CI (about 38 CPU-minutes) |

`bash .ci/run` is what CI runs: it installs, builds, tests, prints signoff/pending, runs `signoff run` on each configuration in signoff/, and prints its wall and CPU time. The project needs these tools on PATH: ngspice 45 with its XSPICE code models and the Icarus bridge (ivlng), Icarus Verilog, Verilator with a C++ compiler (the model bench), Yosys, Magic, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and `signoff`, the project's sign-off tool. The layout plot needs KLayout's Python module. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failed item stands on signoff/pending. The kit is sky130A under PDK_ROOT.

### Run time

The CI run of commit 97211d8 in a clean clone took 930 s of wall time on eight cores, with no other run on the machine, and the machine's busy CPU time over the run (user, system and interrupt time in /proc/stat, from 10 s after the start to the end) was 80 CPU-minutes. rioma ended SIGNOFF OPEN, with its five failed rows all on the pending list, and rioma_frontend SIGNOFF PASS. Both are within the 30 minutes and 150 CPU-minutes that CI may take, so ci_cpu_time and loop_run_time leave the pending list. Two more CI runs in clean clones, of commit 8a39e35 (documents and two pending keys on top) and of commit 7fa8faf (the model's ideal DAC one ck_sd edge later, a unit bench task shared, comments and notes), took 825 and 834 s and about 73 and 75 CPU-minutes with the same rows. In the last the ideal-DAC agreement reads 3.5, 1.6 and 6.8 % at tt, slow and fast, against 3.5, 1.3 and 6.6 % in the table above. CPU minutes a corner, from each bench's own print in the first run:

| bench | tt | slow | fast | plan's share a corner |
|---|---|---|---|---|
| flow (no corners) | 8.8 | | | 20 |
| model | 6.9 | 6.6 | 7.8 | 12 |
| loop | 5.4 | 5.2 | 6.6 | 12 |
| dco | 3.1 | 3.1 | 3.2 | 6 |

The faults took 194 s together. The decks did not get cheaper by this much: the dco bench, whose sweep grew from 230 to 258 ns, printed 3.1 CPU-minutes here against 9.7 in the CI run of commit b6a5401 (2724 s and 195.0 CPU-minutes in all), and the flow 8.8 against 23.4, so this machine ran two to three times faster than the one of that run. A slower machine would use the margin, and a 2-core machine the wall time, so both figures are kept in this section for each CI run. The CI run of commit a8c7781 (the code override's release into acquisition) in a clean clone took 925 s and 83.4 CPU-minutes by its own print, with rioma SIGNOFF OPEN on the same five rows and rioma_frontend SIGNOFF PASS; the clone lay outside the project's folder, so its lock item was not applicable there. The CI run of commit 4ac4d7c (the output buffer's mend at ss, 1.71 V, -40 °C and its row duty_cold_mismatch, 20 more obuf runs) took 954 s and 89.8 CPU-minutes by its own print, with rioma SIGNOFF OPEN on the same five rows, its lock item and faults 3 of 3 passed, duty_cold_mismatch at 46.88 %, and rioma_frontend SIGNOFF PASS. The CI run of commit 350e156 (the logic bench's shared override routine and its timeout checks) took 840 s and 77.2 CPU-minutes with the same verdicts and rows; the model bench's noise agreement at fast read 31.8 % there and in the run of 4ac4d7c, against 33.2 % before the buffer's mend.

### Short deck benches

The bbpd, obuf, div and rx decks were timed with `signoff sim signoff/rioma.toml BENCH --corner tt -j 1` on commit e603e8b, each deck before and after its change in runs back to back, while other runs kept the load at 7 to 9 on the machine's eight cores. CPU is user and system time from GNU time, so it includes signoff's own work (about 10 s of extraction and LVS of the front end for rx). Nearly all the rest is transient. In direct ngspice runs at tt with a transient of 0.1 ns or less, an obuf run takes 0.7 s and an rx run 7 s, most of which goes to the 44 operating points of its threshold search.

| bench | CPU before (s) | CPU after (s) | change |
|---|---|---|---|
| rx | 54.5 | 40.3 | transient ends at 22 ns, pins and power read over 10 to 20 ns, 24 halvings in the threshold search, four vectors saved |
| div | 86.9 and 75.7 | 21.1 and 30.8 | step cap of 6 ps in place of 2 ps, six vectors saved |
| bbpd | 188.5 | 184.6 | eight vectors saved |
| obuf, 22 runs | 199.6 (9.07 a run) | | unchanged |

- rx. The judged edges are ref's first fall and rise after 15 ns, 0.6 to 1.1 ns after the pins cross (1.1 ns at the slow_cold crossing), so the run now ends at 22 ns in place of 30 ns. The fixed 1.5625 ps step stays, because ref's slope is the derivative of the saved points. Caps of 5, 10 and 50 ps with reltol=1e-4 trtol=1 raised the jitter by 0.1, 0.8 and 1.0 fs, and a 50 ps cap with the default tolerances by 27 fs. The pins and the copy's supply are read over one cycle in place of two, and power_mw reads 0.2 % higher because the receiver's current still falls by about 0.4 % from the second cycle to the third. The threshold search halves 24 times (12 nV at the pins) in place of 40, which moved the crossing by 1 µV and the threshold by 0.04 mV, the size of an operating point's own tolerance. The model bench runs the same deck for its receiver jitter, so it saves the same time at each corner.
- div. Both transients sat at their 2 ps cap, 20,009 points each. At 6 ps, 50 steps a cycle at 3.28 GHz, the count is the same, the duty moves by 0.001 % and the skew by 0.05 ps.
- bbpd. Its transients sit at the 5 ps cap (176,495 time points in all), and they now save only the eight vectors that the deck reads. The same time points then took 6 % less CPU in direct ngspice runs and 2 % less in the pair above, and system time fell from 3.0 to 1.7 s.

Tried and left as it was:
- bbpd. Caps of 20 and 50 ps moved the turning points by 0.15 to 0.25 ps (hysteresis -0.15 and 0 ps, offset -0.825 and -0.75 ps, against 0.1 and -1.0 ps at 5 ps), too much for the ±0.3 ps row. A 20 ps cap in the timing run alone cut 12 % of the time points, but it moved the fine ramp's placement, which gave a hysteresis of 0 ps and an offset of -1.05 ps. With a 20 ps cap in the coarse ramp as well, the fine ramp's decisions came out of order and the run failed. The 15 opening cycles of each ramp are the receiver's settling (failure note "Detector ramps through the receiver showed false hysteresis"), and each ramp ends 0.2 ns after its last reading.
- obuf. The duty is still settling at 7 ns at slow, where waits of 4.5, 5 and 7 ns give 52.26, 52.28 and 52.30 %, and in the cold swing case at slow (46.86, 46.96 and 47.15 %), so the 7 ns wait stays. The 1.5 ps cap gives about 200 steps a cycle, which the duty row needs, and the run sits at it (7,076 time points). Saving only the four vectors that the deck reads gave no gain that two pairs of direct runs could show (8.4 and 8.4 s, 9.4 and 9.9 s), so the deck is unchanged.
- rx at fast. Each operating point there needs true gmin stepping after the dynamic stepping fails, and in a direct run the 29 operating points and the noise analysis took 26 s, against about 4 s at tt. With gminsteps=10, which goes straight to true gmin stepping, they took 17 s, but the figures at fast moved (the crossing by 10 µV, the jitter by 0.03 fs) and tt was no faster, so the deck keeps ngspice's default stepping.

Figures at tt from the same runs, before and after (extracted front end for rx and bbpd, schematic for div):

| bench | figure | before | after |
|---|---|---|---|
| rx | jitter_fs, limit 400 | 187.27 | 187.27 |
| rx | jitter_fall_fs | 159.45 | 159.45 |
| rx | slope_v_per_ns | 10.857 | 10.857 |
| rx | noise_uv | 2033.3 | 2033.3 |
| rx | delay_ps | 825.33 | 825.32 |
| rx | threshold_mv | 859.34 | 859.30 |
| rx | crossing_mv | 0.24777 | 0.24677 |
| rx | pins_mvpp | 799.02 | 799.02 |
| rx | power_mw | 5.6846 | 5.6973 |
| div | ratio, exactly 32 | 32 | 32 |
| div | fb_duty_pct | 49.512 | 49.511 |
| div | skew_ps | -7.66 | -7.71 |
| div | power_mw | 1.1876 | 1.1875 |
| bbpd | sign_errors, at most 0 | 0 | 0 |
| bbpd | hysteresis_ps, ±0.3 | 0.1 | 0.1 |
| bbpd | offset_ps | -1 | -1 |
| bbpd | clk_to_q_ps | 729.8 | 729.8 |
| bbpd | wrong_lead_ps | 1 | 1 |
| bbpd | ref_delay_ps | 827.37 | 827.37 |
| bbpd | power_mw | 5.6728 | 5.6728 |

The changed decks were also run once at slow and at fast (signoff sim, one core, same commit). rx gives 260.69 and 147.10 fs of jitter and 5.1266 and 6.8191 mW. div gives a ratio of 32 at both, an fb duty of 49.375 and 49.588 % and a skew of -3.73 and -8.08 ps. bbpd gives no sign errors, a hysteresis of 0 ps at both, an offset of -1.25 ps at both and a clock to early of 1202 and 530 ps. Against the front end and block tables above only the rx power moved, by 0.2 to 0.3 %.

## Layout of the project

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block, and rioma_top.spice, which assembles them |
| rtl | the loop logic in SystemVerilog, and its d_cosim shell in rtl/cosim |
| layout | the front end's Magic script, the finger merge, the wiring capacitance print and the layout plot |
| flow | the logic's OpenROAD flow script, its configuration, SDC, report session and plot |
| crossings | the configuration of the four crossing corners for `make crossings` |
| benches | ngspice decks, the command benches that signoff runs (dco, model, loop, rtl), their shared runner and measurements, and the receiver's sizing grid |
| model | the real-number loop model (plant and scenarios), the noise budget, and the older preset-mode stand-in loop in model/standin |
| signoff | configurations, the locked limits and the pending list |
| tests | pytest tests of every measurement, the logic benches and their cases, and the planted faults |
| doc | design notes, the design review, failure notes and plots |

## Notes for design runs

- signoff runs ngspice with `ngbehavior=hsa`. A deck run outside signoff without it sees the bias resistor about 10 % off and DCO frequencies about 0.4 % off, so design runs use the same setting.
- Two `signoff sim` runs of one bench at once need separate `--out` folders.
- A DCO deck's cost follows its count of kit varactor instances, not their m, which is why each fine unit is one instance.
