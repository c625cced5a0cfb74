# Rioma

Rioma is a 3.2 GHz bang-bang digital PLL on SKY130 for 1.8 V ± 5 % and -40 to 125 °C. It is the transmit clock of a half-rate 6.4 Gb/s serializer. A low-noise receiver squares the 100 MHz differential board sine, a sense-amplifier flip-flop compares it with the LC DCO divided by 32, and logic at the reference rate steers the DCO's MIM and varactor banks.

```
 refp/refn --[rx]--ref--+--------------------------> clk  [rioma_ctrl]  regs
 100 MHz sine           +--> clk [bbpd] early ------>     en (async reset)
                               d ^   ^ db                 band[3:0]
            fb/fbb +-----------+   |        fb -->  fine_t[14:0], fine_b[3:0]
  [tspc_div16] <-- [cml_div2] <--+ |                            |
                                 outp/outn <----------------- [dco] <- ib_dco
                 [coil] pi model |                              |
                                 +--> [obuf] --> ser_clk --> serializer clock entry
  [bias] en -> ib_rx, ib_dco, ib_div
```

## Results

Every figure below says where it comes from: the model (rioma_ctrl closed around the real-number plant, with parameters from block simulations at the corner), the extracted front end (the drawn receiver and detector, capacitance only), the schematic (every other block), or the transistor loop (schematic blocks with the extracted front end). Random jitter and phase noise are estimates from simulated sensitivities and device noise. Each table names the run that made it. Rows not yet met, and parts not yet built, stand in signoff/pending.

### Loop model (model bench)

At its corner the model bench measures a short DCO table, the DCO's impulse sensitivity and its noise at 16 points of a cycle, the receiver's noise and the detector's offset and hysteresis on the extracted front end, and the divider's delay, then runs the model from enable at 97.5, 100 and 102.5 MHz. Each figure is the worst of the three. Figures from the CI run of commit f747060 in a clean clone (`bash .ci/run`, 8 cores), whose build/signoff/rioma/spec folders hold each bench's log.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| lock from enable (µs) | 20 | 13.02 | 15.27 | 12.75 |
| tracking bandwidth, least and most (MHz) | 1 to 3 | 1.09, 1.41 | 1.02, 1.13 | 1.51, 2.29 |
| peaking (dB) | 1 | 0.44 | 0.46 | 0.34 |
| random jitter 10 kHz to 50 MHz, noise budget (ps rms, estimate) | 2.0 | 0.117 | 0.161 | 0.088 |
| limit cycle, noiseless (ps pp) | 4 (stretch 2) | 2.06 | 1.16 | 1.98 |
| phase error at the detector, with noise (ps rms) | | 0.47 | 0.47 | 0.46 |
| random jitter of the time-domain model (ps rms, estimate) | | 0.40 | 0.32 | 0.41 |
| model against budget (%) | 20 | 254 | 96 | 376 |

The time-domain model's jitter holds the first-order ΣΔ's quantization and the bang-bang decisions, which the budget leaves out (its noiseless run alone gives 0.50, 0.24 and 0.39 ps), so the agreement row stays open. The tracking gain is β·LSB time = 0.06 ps, raised from the plan's 0.05 ps because the bandwidth at 102.5 MHz and tt was 0.95 MHz, where the ΣΔ's long pattern near a whole code lowers the detector's gain (doc/logic.md). doc/model.md describes the model and doc/noise.md the noise budget, with the phase noise by source at tt in doc/plots/phase_noise_tt.png (DCO about -123 dBc/Hz at 1 MHz).

### Logic bench (model)

The logic's self-checking bench closes rioma_ctrl around the model's plant with the DCO tables of dco bench runs at tt, slow, fast and tt at -40 and 125 °C (tests/cases/dco_table_*.csv, written by benches/dco_table.py). Cold starts lock in 12.0 to 15.8 µs at the three reference frequencies with every table, a target above band 0 raises cal_fail, a reference step from 97.5 to 102.5 MHz drops lock and relocks at the new frequency, a 5 LSB frequency error never locks, and a slow drift from -40 to 125 °C walks the band four times in tracking without a search. The drift of the same range over 40 µs loses lock and stays as a listed miss (failures = 1), because the DCO moves about 130 MHz over the temperature range (doc/failures/dco-temperature-drift.md). doc/logic.md lists every case with its figures.

### Closed loop on transistors (loop bench, split run)

The whole transistor loop takes 42 to 67 minutes a corner, so the loop bench runs the specification's split run. Short DCO runs and a held run on the loop's own deck set the preset. The settling run has the bias and the extracted front end as transistors with rioma_ctrl and a behavioural oscillator and divider, fitted at the corner, in d_cosim. Ten reference cycles then run on transistors alone, started in lock from the settling run's state, with a 20 ps reference step after the first, and the model predicts the same ten cycles. Preset β is 4 LSB and α = β/64. Every transistor deck holds the extracted front end. Figures from the CI run of commit f747060.

| figure | tt | slow | fast |
|---|---|---|---|
| locked (settling run and ten transistor cycles) | 1 | 1 | 1 |
| count errors (ten transistor cycles) | 0 | 0 | 0 |
| power of every analog block (mW, ten transistor cycles), limit 50 at tt | 14.89 | 13.89 | 17.20 |
| preset error (LSB) | -0.16 | 0.79 | -0.28 |
| detector decision point, ten transistor cycles (ps of fb's phase advance) | -4.20 | -17.65 | +3.66 |
| settling time, model against transistors (%) | 5.0 | not formed | 3.4 |
| step bandwidth, model against transistors (%) | 4.5 | not formed | 2.5 |

In the CI run of the earlier commit 0a31304 the bench judged the ten cycles against the settling run's decision point and gave locked = 0 at tt and slow, because the transistor divider's edges move the detector's decision point by 0.7 ps at tt and 4.4 ps at slow against the settling run's behavioural edges, and the detector without its memory decides sharply (aperture 0.09 to 0.18 ps). The bench now takes the decision point from the ten cycles' own decisions, within the lock band of the settling run's point, with early required to be 1 below it, and starts the ten cycles at least 2 ps clear of the point. At slow the ten cycles recover only about 80 % of the 20 ps step with β = 4 LSB and a 0.83 ps LSB time, so neither agreement figure can be formed there. doc/plots/lock_tt.png shows the settling run at tt.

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

From the CI run of commit f747060 (rioma_frontend.toml and rioma.toml), extracted front end. Jitter is an estimate from .noise at the detector's own threshold over ref's slope there.

| figure | tt | slow | fast |
|---|---|---|---|
| receiver additive jitter, 800 mVpp sine (fs), limit 400 | 187.3 | 260.7 | 147.1 |
| the same on the schematic, sizing note (fs), design target 250 | 175.3 | 246.3 | 138.7 |
| ref's threshold at the detector (mV) and slope there (V/ns) | 859, 10.86 | 869, 9.46 | 875, 10.62 |
| receiver delay, pins to ref (ps) | 825 | 944 | 669 |
| front end power, receiver and detector (mW), receiver budget 5 | 5.68 | 5.12 | 6.80 |
| detector offset at its pins (ps of fb's phase advance) | -1.0 | -1.25 | -1.25 |
| detector hysteresis (ps), limit ±0.3 | 0.1 | 0 | 0 |
| decisions of the wrong sign at 5 ps and more | 0 | 0 | 0 |
| clock to early (ps) | 730 | 1202 | 530 |

The drawn block has zero DRC errors in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, covers 32,861 µm² and carries 1,785 fF of wiring capacitance, and the planted layout fault (an unjoined gate strap) fails LVS. rioma_frontend.toml ends SIGNOFF PASS.

The front end draws more than the receiver's 5 mW budget at fast, because the 250 fs target at fast and hot needs the copy and buffer current (doc/failures/rx-fast-hot-edge.md). The extraction moved the detector's decision point by 12 to 30 ps, which larger trim capacitors took back (doc/failures/bbpd-extracted-offset.md), and the latch outputs' coupling to set and reset gave 0.5 to 1 ps of hysteresis until they were routed apart (doc/failures/bbpd-extracted-memory.md).

### Blocks (schematic)

From the CI run of commit f747060; these blocks are unchanged since the run of 37117da and gave the same figures.

| block | bench | figure | tt | slow | fast |
|---|---|---|---|---|---|
| dco | dco | lowest frequency, band 15 fine 255 (GHz), limit 3.12 | 2.9246 | 2.7883 | 3.0481 |
| dco | dco | highest frequency, band 0 fine 0 (GHz), limit 3.28 | 3.5593 | 3.3857 | 3.7107 |
| dco | dco | least overlap of adjacent bands (%), limit 20 | 58.0 | 37.1 | 69.4 |
| dco | dco | fine LSB in band 7 (MHz) | 0.366 | 0.258 | 0.486 |
| dco | dco | band step (MHz) | 37.2 | 36.1 | 37.5 |
| dco | dco | tank swing over all settings (Vpp) | 1.32 to 1.60 | 1.02 to 1.53 | 1.50 to 1.70 |
| dco | dco | DCO power, most (mW) | 5.87 | 5.83 | 6.38 |
| cml_div2 + tspc_div16 | div | ratio at 3.12 and 3.28 GHz | 32 | 32 | 32 |
| cml_div2 + tspc_div16 | div | fb duty (%) | 49.51 | 49.38 | 49.59 |
| cml_div2 + tspc_div16 | div | power (mW) | 1.19 | 1.18 | 1.31 |
| obuf | obuf | serializer clock duty (%), limit 50 ± 4 | 49.43 | 52.05 | 49.01 |
| obuf | obuf, 20 mismatch samples | duty range (%) | 48.82 to 50.31 | 51.81 to 53.02 | 48.70 to 49.26 |
| obuf | obuf | power with the clock entry (mW) | 3.23 | 2.89 | 3.66 |

The fine bank is built of 15 thermometer units of 16 minimum varactors and binary units of 8, 4, 2 and 1, one instance a unit and side, which ran the dco bench at tt in 284 s where the 130-instance bank took 743 s, at the same frequencies within 0.01 %. At tt and 1.8 V the DCO runs about 130 MHz lower at 125 °C than at -40 °C at the same code (doc/failures/dco-temperature-drift.md).

## Running it

| command | what it does |
|---|---|
| `make test` | installs the Python packages, builds the logic and runs every test (pytest, which also runs the Icarus logic benches, the model's known-answer runs and the d_cosim smoke deck) |
| `make loop` | runs the split loop bench at tt and writes doc/plots/lock_tt.png |
| `make loop-full CORNER=tt` | runs the whole transistor loop through lock and the 20 ps step (about 40 to 70 minutes) |
| `make model` | runs the model bench at tt |
| `make synth-check` | synthesises rioma_ctrl with Yosys and fails on a latch or a multiple driver |
| `make dco-tables` | reruns the dco bench at the corners and at -40 and 125 °C and rewrites the tables in tests/cases |
| `make layout` | draws the front end in Magic, extracts it and merges its fingers into build/layout/frontend_extracted.spice (part of `make build`) |
| `make rx-sizing` | runs the receiver's sizing grid at five corners, the pick and the check against fresh runs (about 230 CPU-minutes), into build/rx_sizing |
| `make flow` | runs the logic through the kit's stock OpenROAD flow into build/flow and redraws doc/plots/logic_layout.png (about 70 CPU-minutes) |
| `make crossings` | runs each block's shortest bench once at the four crossing corners of crossings/rioma_crossings.toml, outside CI (about 38 CPU-minutes) |

`bash .ci/run` is what CI runs: it installs, builds, tests, prints signoff/pending, runs `signoff run` on each configuration in signoff/, and prints its wall and CPU time. The project needs these tools on PATH: ngspice 45 with its XSPICE code models and the Icarus bridge (ivlng), Icarus Verilog, Yosys, Magic, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and `signoff`, the project's sign-off tool. The layout plot needs KLayout's Python module. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failed item stands on signoff/pending. The kit is sky130A under PDK_ROOT.

### Run time

The CI run of commit f747060 took 1227 s of wall time and 109.4 CPU-minutes on eight cores, and the run of ad1e7ab before it 1289 s and 115.9 CPU-minutes with the same benches. 110 CPU-minutes leave room for the flow and the three faults still to come within 150. CPU minutes a corner:

| bench | tt | slow | fast | source |
|---|---|---|---|---|
| loop (sparse solver) | 10.8 | 9.8 | 12.0 | the bench's own print, CI run |
| model | 11.5 | 11.4 | 12.8 | the bench's own print, CI run |
| dco | 5.8 | 5.5 | 6.2 | the bench's wall time with eight benches sharing the cores, CI run |
| bbpd | 2.2 | | | signoff sim at tt, with other runs sharing the cores |
| obuf with 20 samples | 2.5 | | | signoff sim at tt alone, run of 37117da |
| div, rx, bias | 1.1, 0.5, 0.03 | | | signoff sim at tt alone, run of 37117da (rx at fast takes about 1) |
| rtl (Icarus reset test) | 0.3 | | | CI run |

make build draws and extracts the front end in about 10 s, and the front end's configuration (DRC, LVS, extraction, the rx bench at three corners and the layout fault) takes about 2 minutes of wall time. pytest takes about 2 minutes, most of it in the logic bench around the model's plant.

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
