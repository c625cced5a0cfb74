# Loop bench with ck_sd

The loop bench closes rioma_ctrl around the transistor blocks in three steps: short DCO runs and a held run on the loop's own deck, the settling run with a behavioural oscillator in d_cosim, and the transistor cycles from the settling run's end, which the model then predicts from the same state. This note covers what ck_sd, DCO/8, changed in each run and where the model's parameters come from.

## ck_sd in the runs

In the held run and the transistor cycles ck_sd comes from tspc_div16 through rioma_top's own port and reaches the logic's ck_sd input through an adc_bridge, as ref, fb and early do. The bridge moves each edge by up to one time step, which only moves the fine code's changes; no figure is timed on it. The held run measures ck_sd's rise after fb's at the detector, modulo a ck_sd period (ck_sd_offset_ps).

The settling run's oscillator makes ck_sd itself, an edge every four oscillator cycles, and hands it to the logic inside the same Icarus run. Its rises are placed where the oscillator's phase passes clock_phase plus a multiple of eight cycles, with clock_phase taken from the held run's offset and the calibration run's lead from the fb event to fb at the detector, so that ck_sd keeps the transistors' phase to fb. The oscillator keeps its next fb half cycle and its next ck_sd edge apart from its phase, because the logic now changes the code at ck_sd edges and such a change can fall on a boundary of the divider.

The settling run reads each decision back from the logic's own sample of early (the decision pin of rioma_settling_cosim), a quarter period after the next ref edge. With the two-stage ΣΔ the code pin carries only the integer part of the level, so the code no longer shows the decision exactly.

In the transistor cycles the code of each period is the mean of the code on the DCO's own pins over the window that the tank's period is read on, from 3 ns after the period's ref edge to the next. A step of more than β/2 counts as a proportional correction, because the banks can move a few hundred ps before the period's first edge (doc/failures/loop-split-step.md).

## The model's parameters

The model takes no parameter from the settling run or from the transistor cycles that it is compared with.

| parameter | source |
|---|---|
| tuning curve, and with it the fine gain | quadratic through the three fine codes of the short DCO runs, unmoved |
| start level | the settling run's integrator, moved by the DCO deck's offset from the held run (dco_deck_offset_lsb), so that the model starts at the transistors' frequency |
| start phase | the first judged error of the transistor cycles |
| detector decision point | the detector search below (search_point_ps) |
| divider and ck_sd delays | the held run's divider delay, with whole DCO periods added so that the plant's ck_sd rises ck_sd_offset_ps after fb |

The start level's move is a start state, like the start phase, and sets no gain. Without it the largest cycle difference at tt grows from 1.27 to 6.62 ps, because the short DCO runs read the oscillator 0.59 LSB slow against the loop deck.

## Detector search

The search deck is the settling deck's bias, receiver, detector and copies of the divider's fb and fbb drivers, with a small d_cosim module (rioma_detector_search) in place of the logic and the oscillator. Each cycle it places fb at the middle of a bracket of fb - ref at the detector's pins, from -72 to +40 ps, and halves the bracket on the decision that early gives at ref's falling edge. Seven placed cycles leave 0.9 ps. fb is placed on the ref edges that the calibration run measured, extended with the receiver's settling, because ref's bridge would add up to a time step of placement error. The events take the calibration run's lead and fbb skew, and the placed errors land within 0.1 ps of their aims.

The decision point is the threshold that explains each placed cycle's error and decision, as for the settling run, and the aperture is half the interval that holds it.

## Results

Every figure below comes from `signoff sim signoff/rioma.toml loop` on this machine, one corner a run, schematic blocks with the extracted front end. Before is commit e40ecc5 at tt, run beside the others, and the README's runs of 55c65ad at slow and fast. After is the bench of commit 8e78c95 at tt and fast and of f8c1268 at slow, which differ only in the least proportional step of the correction check.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| count_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| judged_cycles | 10 | 12 | 11 | 14 | 10 | 11 |
| power_mw | 15.117 | 15.174 | 14.02 | 14.081 | 17.62 | 17.694 |
| settle_error_pct | 3.9 | 3.0 | 8.1 | 5.7 | 0.8 | 1.7 |
| bw_error_pct | 0.1 | 0.2 | 1.6 | 3.0 | 0.3 | 1.3 |
| model_cycle_difference_ps | 1.00 | 1.27 | 1.98 | 2.34 | 0.30 | 0.85 |
| transistor and model settling (ns) | 50.53, 52.48 | 81.50, 79.09 | 65.1, 70.4 | 91.04, 96.19 | 45.2, 44.8 | 70.63, 71.79 |
| transistor and model step bandwidth (MHz) | 8.53, 8.54 | 8.77, 8.79 | 6.38, 6.48 | 6.34, 6.53 | 10.30, 10.33 | 10.16, 10.29 |
| detector point, settling run (ps) | -7.01 | -7.31 | -23.08 | -23.03 | +1.68 | +1.84 |
| detector point, search (ps) | | -7.74 | | -23.43 | | +1.29 |
| ck_sd after fb, modulo 2.5 ns (ps) | | 2218.9 | | 2121.1 | | 2276.8 |
| cpu_minutes | 6.9 | 9.1 | 13.7 | 10.3 | 18.7 | 12.3 |

The search's decision point lies 0.4 to 0.55 ps from the settling run's at every corner, within the two apertures. The before columns at slow and fast ran on a more loaded machine, so only tt compares in CPU time.

| run | deck | tt before (min) | tt after | slow after | fast after |
|---|---|---|---|---|---|
| band scan | DCO | 0.43 | 0.54 | 0.44 | 0.63 |
| three fine codes | DCO | 0.83 | 0.91 | 0.92 | 1.08 |
| held run | loop | 1.29 | 1.17 | 1.44 | 2.29 |
| calibration run | settling | 0.08 | 0.08 | 0.09 | 0.10 |
| detector search | search | | 0.17 | 0.16 | 0.21 |
| settling run | settling | 1.33 | 1.35 | 1.19 | 1.42 |
| transistor cycles | loop | 3.26 | 6.00 | 7.15 | 7.61 |

Times are wall minutes of each ngspice run from its run folder's file times, with one thread a run. The transistor cycles grew most: at tt they ran 12 cycles instead of 10 and took 23,430 time points instead of 20,019, and each time point cost about 1.6 times as much, because the fine bank's wells now switch at ck_sd's rate.

power_mw rose by 0.057 mW at tt. The held run, at the same code and without dither, rose by 0.062 mW (15.106 to 15.168 mW over its last two cycles), which is tspc_div16's ck_sd stage. The fine bank's drivers switching at ck_sd's rate therefore add under 0.02 mW, within the change that the transistor cycles' other start state brings.
