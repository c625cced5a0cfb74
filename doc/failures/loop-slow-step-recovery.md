# Ten transistor cycles at slow did not recover from the step

**What failed.** In the CI run of commit f747060 the loop bench gave no settling time and no step bandwidth at slow, so neither agreement row could be formed there. The ten transistor cycles started at -23.00 ps, fell to -51.03 ps after the 20 ps reference step and ended at -30.42 ps, 63 % of the way back. The model, from the same start, was back at cycle 9.

**Cause.** Four things in the bench, none in the circuit.

- The settling run drove fb and fbb from ideal bridges with linear ramps, and the detector's decision point follows the shape of those edges and the impedance behind them. The settling run put the point at -17.65 ps, while the ten cycles' own decisions turned at -23.02 ps. The ten cycles therefore started 0.02 ps on the late side of the transistors' point. Their first decision was early = 0 where the model, judging against -17.65 ps, took early = 1, and the first correction went against the step.
- The held run took the oscillator's frequency from the drift of fb - ref. At slow ref's own period was still 1.4 ps long over those cycles, which read the DCO 0.8 LSB high. The preset and the model's tuning curve carried that error (preset error 0.79 LSB), so the model slewed at 2.8 ps a cycle after the step where the tank slewed at 3.3 ps.
- ref's delay through the receiver grows by 9.05 ps over the judged cycles at slow, 3.75 ps in the first of them and then less each cycle, as the receiver settles from power-up. The detector sees that as a slow ramp of ref on top of the step, which the model does not have. At tt it is 0.98 ps and at fast -2.99 ps.
- At slow the loop slews only β·t_LSB = 3.3 ps a cycle, so the model needs about 7.5 cycles after the step to recover. Ten cycles leave no room for a transistor loop even a little slower.

**What was tried.** Each row is one loop bench run at slow (schematic blocks with the extracted front end).

| settling run's fb and fbb, and what else changed | settling run's point (ps) | settle error (%) | bandwidth error (%) |
|---|---|---|---|
| bridges, ten cycles (CI run of f747060) | -17.65 | not formed | not formed |
| copy of the whole output stage (22 devices), 12 cycles | -22.47 | 6.5 | 14.6 |
| copies of the two drivers behind inverted bridges | -8.11 | not run, stopped after the settling run | |
| drivers with their events trimmed on a 2-cycle run, 13 cycles | -23.35 | 4.6 | 14.2 |
| as above, held frequency from the tank, 12 cycles | -23.08 | not formed | not formed |
| as above, step response taken against the board | -23.08 | 5.3 | 2.4 |

- The whole output stage placed the point right, but it made the settling run about 35 % more costly, because every device adds to each time step.
- The drivers alone cost nothing extra, but linear ramps at their inputs turned them on at other moments than the divider's own edges do. fbb fell 15.1 ps early against fb and the point moved to -8.11 ps. Trimming the bridges' events on a short run brought the skew to within 0.03 ps.
- The two runs that formed both figures with the preset 0.85 LSB off agreed only because that error slowed the model about as much as the receiver's drift slowed the transistors. With the preset right, the tank slewed exactly as the model (32 tank periods 2.62 and 3.45 ps long against the model's 2.60 and 3.42 ps), and the transistors reached only 93 % of the step against ref. Taken against the board's phase the same run gives 5.4 % and 2.4 %.

**Fix.**

- The settling run drives copies of tspc_div16's fb and fbb drivers, taken from the netlist, through 1 kΩ from inverted bridges whose ramps match the held run's edges at the drivers' inputs. A 2-cycle run of the settling deck measures where the first fb rise and the fbb skew land, and the oscillator's events are moved so that the first error is 60 ps on the run's own ref and the skew is the held run's.
- The held run takes the frequency from a line through the tank's own zero crossings, as the ten cycles' level check does. The preset error is now 0.04 LSB at slow.
- The step response is fb against the board's phase: the receiver's change of delay since the first judged edge, from the board source's known crossings, is added back to each judged error. Every other check of the cycles still judges the errors at the detector's inputs.
- The transistor run is as long as a recovery 20 % slower than the model's prediction from the same start needs, and never shorter than ten cycles (12 at slow). The settling run's first attempt is 56 cycles instead of 64, and the held run 5 cycles instead of 6, which pays for the longer run at slow.

## Results

Loop bench, schematic blocks with the extracted front end, runs of commit 82c1e7b (`signoff sim signoff/rioma.toml loop --corner ...`), which holds the output buffer with its low-threshold first stage.

| figure | tt | slow | fast |
|---|---|---|---|
| preset band and level | 7, 168.59 | 3, 191.90 | 11, 158.83 |
| transistor cycles run | 10 | 11 | 10 |
| settling run's decision point (ps) | -7.39 | -23.04 | +2.16 |
| receiver drift over the judged cycles (ps) | 0.98 | 9.03 | -2.99 |
| preset error (LSB) | 0.02 | -0.01 | 0.02 |
| settling time, transistors and model (ns) | 53.2, 54.8 | 63.8, 69.6 | 45.2, 44.8 |
| settle error (%), limit 20 | 3.1 | 9.0 | 0.8 |
| step bandwidth, transistors and model (MHz) | 8.56, 8.62 | 6.59, 6.75 | 10.30, 10.33 |
| bandwidth error (%), limit 20 | 0.7 | 2.5 | 0.3 |
| bench CPU minutes | 12.2 | 10.7 | 13.8 |

The runs of commit 8f22da2, before the buffer changed, gave 3.6 and 0.6 % at tt, 5.3 and 2.4 % at slow (band 4, 12 cycles) and 0.8 and 0.4 % at fast. At fast the model's largest difference from the transistors is 11.4 ps, in the two cycles after the recovery: the receiver's delay shrank by 2.99 ps, so the transistors' detector turned one cycle before the model's. Neither figure reaches those cycles.

The bench's CPU minutes were taken with seven or more simulations sharing the eight cores, and the same decks at tt took 8.4 minutes in one run and 12.4 in another, so they do not show the change. Counted in simulated time, the held run is 10 ns shorter at every corner (about 25 s of CPU), the settling runs with the calibration 4 periods shorter (about 5 s), and the transistor run at slow 20 ns longer (about 42 s), about 48 s less over the three corners than in the CI run of f747060.
