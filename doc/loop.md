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

Every figure below comes from `signoff sim signoff/rioma.toml loop` on this machine, schematic blocks with the extracted front end. Before is commit e40ecc5 (tt), or the README's runs of a06ec6a and 55c65ad (slow and fast); after is the commit named in each column.

| figure | tt before | tt after (8e78c95) |
|---|---|---|
| locked | 1 | 1 |
| count_errors | 0 | 0 |
| judged_cycles | 10 | 12 |
| power_mw | 15.117 | 15.174 |
| settle_error_pct | 3.9 | 3.0 |
| bw_error_pct | 0.1 | 0.2 |
| model_cycle_difference_ps | 1.00 | 1.27 |
| transistor settling, model settling (ns) | 50.53, 52.48 | 81.50, 79.09 |
| transistor and model step bandwidth (MHz) | 8.53, 8.54 | 8.77, 8.79 |
| detector point, settling run (ps) | -7.01 | -7.31 |
| detector point, search (ps) | | -7.74 |
| ck_sd after fb, modulo 2.5 ns (ps) | | 2218.9 |
| cpu_minutes | 6.9 | 9.1 |

power_mw rose by 0.057 mW at tt. The held run, at the same code and without dither, rose by 0.062 mW (15.106 to 15.168 mW over its last two cycles), which is tspc_div16's ck_sd stage. The fine bank's drivers switching at ck_sd's rate therefore add under 0.02 mW, within the change that the transistor cycles' other start state brings.
