# Loop logic

rioma_ctrl runs on ref, the squared reference, and steers the DCO's band and fine banks from the phase detector's early decision. After enable it finds the band by counting fb edges, pulls the loop in, trims the proportional gain against the measured fine gain, steps the gains down to the tracking gear and then watches for lock. fb clocks nothing but two Gray-coded edge counters, which ref samples through two-flop synchronisers. en resets the logic asynchronously. Because ref stops while the bias is down, the reset is released only after two ref edges, and the whole sequence starts again.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | ref |
| fb | in | divided oscillator, clocks only the edge counters |
| early | in | detector decision, high when fb rose before ref |
| en | in | asynchronous reset of everything but the registers |
| reg_reset_n | in | asynchronous reset of the register block |
| reg_we, reg_addr[3:0], reg_wdata[15:0] | in | synchronous register write on ref |
| reg_rdata[15:0] | out | registered read of reg_addr |
| band[3:0] | out | MIM band, a higher band is slower |
| fine_t[14:0], fine_b[3:0] | out | fine code c as c >> 4 thermometer units of 16 LSB and fine_b = c & 15 |
| lock | out | lock detected, never high with cal_fail |
| cal_fail | out | calibration failed, held until en falls |

## Loop filter

The fine level is the integrator plus the proportional step, in unsigned 8.18 LSB. early is sampled on the falling edge of ref, so a decision reaches the banks one reference cycle after it is made, and the loop has two cycles of delay in all. early = 1 means that fb rose before ref, so the DCO is fast and the code rises (a rising code adds capacitance). The integrator saturates at both rails. A first-order ΣΔ dithers the fraction onto the fine LSB.

The filter keeps the two levels of the coming cycle in registers, so the sample of early only selects between them. A new gain reaches the integrator one cycle before the proportional path.

| gear | β | α | length |
|---|---|---|---|
| pull-in | 60 LSB | 4 LSB | first 64 cycles of each acquisition |
| acquisition | 32 LSB | 2 LSB | rest of the 250 acquisition cycles, and 32 cycles after the trim |
| ladder | halves every 24 cycles | β/16, and β/64 in the last two steps | until β would fall below the tracking β |
| tracking | n · TRIM (β·LSB time = 0.05 ps by default) | β/256 | until loss of lock |

The ladder keeps α at β/16 for most of its steps because the integrator must settle within each step. With α falling four times faster than β, the integrator was left about one LSB off when β reached 1/20 LSB, and the phase then ran away in tracking (doc/failures/rtl-ladder-integrator.md).

## Start-up sequence

| state | code | cycles | loop | what happens |
|---|---|---|---|---|
| IDLE | 0 | until release | open | banks show band 8, code 128, or the preset |
| SETTLE | 1 | 64 | open | band 8, code 128 |
| SEARCH | 4 | 4 × 68 | open | binary search on the band at code 128 |
| ACQUIRE | 2 | 250 a band | closed | pull-in and acquisition gears, band walk |
| TRIM_WAIT | 5 | up to n | held | offset code, waits for the flip at the anti-lock point |
| TRIM_COUNT | 6 | n | held | counts reference cycles to the flip at the lock point |
| TRIM_END | 7 | 24 | held | phase steps back onto the lock point |
| REACQUIRE | 8 | 32 | closed | acquisition gear from the held code |
| LADDER | 9 | 24 a step | closed | β halves every step |
| TRACK | 10 | until loss | closed | tracking gear, lock detection |
| PRESET | 3 | until en falls | closed | preset band, level and gains |
| FAIL | 11 | until en falls | held | cal_fail |

### Band search and walk

Each of the four search steps sets the next band bit, waits 3 cycles for the DCO and the synchronisers, and counts both fb edges for 64 reference cycles. A count above 128 means that the DCO runs fast, so the bit stays set. One edge in 128 resolves 25 MHz at the output.

At the end of acquisition the band walks by one if the mean bank code of its last 128 cycles lies more than 80 LSB from mid-scale, or if the count of the last 64 acquisition cycles is more than 2 edges from 128. The mean and the count catch a target outside the fine range, where the loop keeps slipping cycles and the integrator can end anywhere. A walk loads the integrator with mid-scale and acquisition starts again. In tracking the band walks only when the integrator reaches a rail before lock.

### Gain trim

The loop is held and the fine code is set to the held code offset by k = 64 LSB toward mid-scale, so a locked code of 220 trims at 156 and never clips. The held code is the mean bank code over the last 128 acquisition cycles, which lies within about an LSB of the code that matches the reference. The phase then slips by a whole fb period in 2n cycles. The trim waits for the flip of early at the anti-lock point, counts the n reference cycles up to the flip where fb's rising edge crosses ref, and ends there.

The fine gain is f0/(2nk) per LSB, so the LSB time is T_ref/(2nk). The tracking β is n times the TRIM register, accumulated during the count, and β·LSB time = TRIM · 2^-18 · T_ref / 128. The default of 168 gives 0.050 ps at 100 MHz, 0.051 ps at 97.5 MHz and 0.049 ps at 102.5 MHz.

The flip at the lock point is seen a cycle late and the code takes another cycle, so the phase has passed the lock point by one to two slip steps (up to about 170 ps). TRIM_END takes it back with the code 32 LSB off the held code for five cycles, which leaves it within half a slip step. Single-cycle steps of 16, 10, 6, 4, 2 and 1 LSB follow, three cycles apart, each in the direction of the decision that the step before produced. The steps of 16, 10 and 6 LSB are each smaller than the sum of those after them, so a decision that the detector's noise flips near zero is made good later. The integrator is then loaded with the held code.

### Lock detection

Lock is asserted after two successive 128-cycle windows in tracking in which:

- the integrator moves by at most 1/8 LSB,
- early is high in 32 to 96 of the 128 decisions,
- no run of equal decisions reaches 24, counting runs that began in the window before,
- the edge counters see 256 ± 2 fb edges.

The count is what catches a loop that follows a reference it cannot reach. Loss of lock is armed only after lock. It is raised on 32 equal decisions in a row, an integrator rail, or a window count outside 256 ± 2, and it restarts the band search and the timeout.

### Calibration failure

cal_fail is raised on a walk off band 0 or band 15, a walk that reverses the previous one, or 4096 cycles from release or restart without lock. The loop is then held at its present codes, lock stays low, and only en low clears it.

## Registers

Sixteen words of 16 bits are written and read synchronously on ref. The register block has its own reset, so a preset survives en low. Every word resets to the value that a calibrated cold start needs, so en rising with no register written runs the whole sequence.

| address | name | contents | reset |
|---|---|---|---|
| 0 | CONTROL | bit 0 preset mode | 0 |
| 1 | BAND | preset band [3:0] | 8 |
| 2 | INTEGRAL | preset integer level [7:0], also the start of acquisition under a band override | 128 |
| 3 | FRACTION | top 16 of the 18 fraction bits | 0 |
| 4, 5 | BETA_LOW, BETA_HIGH | preset β [15:0], [23:16] in 2^-18 LSB | 32 LSB |
| 6, 7 | ALPHA_LOW, ALPHA_HIGH | preset α [15:0], [23:16] in 2^-18 LSB | 2 LSB |
| 8 | TRIM | tracking β per cycle of the trim count, 2^-18 LSB | 168 |
| 9 | LOCK | [5:0] run that spoils a window, [11:6] run that loses lock, [15:12] edge tolerance | 24, 32, 2 |
| 10 | OVERRIDE | bit 0 band override, bit 1 code override, [7:4] band, [15:8] fine code | 0 |
| 11 | GEAR | bit 0 the ladder ends at the preset gains of words 4 to 7 instead of the trimmed ones | 0 |
| 12 | TRIM_COUNT | trim count n [9:0] (read only) | |
| 13 | TRACK_BETA | trimmed β [15:0] in 2^-18 LSB, 0xffff when larger (read only) | |
| 14 | CODE | integrator integer part [15:8], fine code [7:0] (read only) | |
| 15 | STATUS | state [11:8], band [7:4], cal_fail bit 1, lock bit 0 (read only) | |

A band override skips the search and every walk, and acquisition then starts from the INTEGRAL level. A code override drives the banks with the given code while the loop runs on behind it.

In preset mode the band, integrator and gains load at reset release and the loop closes at the third ref edge, which applies the decision of the second. The sequencer stays in PRESET and lock detection does not run. The transistor loop bench starts this way through the d_cosim shell rtl/cosim/rioma_cosim.sv.

## Verification

The logic benches run in Icarus through tests/rtl/run.py, and pytest runs them all (tests/test_rtl.py).

| bench | checks |
|---|---|
| units_tb | loop filter, ΣΔ and decode against hand-computed values |
| ctrl_tb | preset start, decision timing, restart, registers, the open-loop search and the pull-in step |
| reset_tb | every output known after reset, with en toggled while ref is stopped |
| loop_tb | the closed loop around the model's plant, one named check a case |
| model/standin | an older behavioural loop in preset mode that checks the signs and the decision timing |

loop_tb closes both of rioma_ctrl's loops around model/rioma_plant.sv with the DCO tables of the dco bench runs (tests/cases/dco_table_CORNER.csv, where cold and hot are tt at 1.8 V and -40 and 125 °C), 0.4 ps rms of detector noise and seed 11. The results below come from that run (model with schematic DCO tables). The whole bench took 18 s of CPU.

| case | corner | lock (µs) | band | n | trim end (ps) | result |
|---|---|---|---|---|---|---|
| cold start, 97.5 MHz | tt | 15.55 | 10 | 72 | -4.4 | pass |
| cold start, 100 MHz | tt | 12.58 | 7 | 68 | -0.5 | pass |
| cold start, 102.5 MHz | tt | 12.26 | 5 | 68 | 6.6 | pass |
| cold start, 97.5 MHz | slow | 16.04 | 6 | 95 | -8.3 | pass |
| cold start, 100 MHz | slow | 12.98 | 3 | 88 | -5.0 | pass |
| cold start, 102.5 MHz | slow | 15.20 | 2 | 93 | 2.5 | pass |
| cold start, 97.5 MHz | fast | 15.33 | 14 | 61 | 3.1 | pass |
| cold start, 100 MHz | fast | 12.38 | 11 | 58 | 3.2 | pass |
| cold start, 102.5 MHz | fast | 12.01 | 8 | 55 | 3.9 | pass |
| cold start, 97.5 MHz | cold | 15.40 | 11 | 65 | 6.4 | pass |
| cold start, 100 MHz | cold | 14.97 | 9 | 63 | -1.4 | pass |
| cold start, 102.5 MHz | cold | 12.08 | 6 | 58 | 1.9 | pass |
| cold start, 97.5 MHz | hot | 15.65 | 7 | 77 | -6.4 | pass |
| cold start, 100 MHz | hot | 15.24 | 5 | 76 | 0.9 | pass |
| cold start, 102.5 MHz | hot | 12.34 | 2 | 71 | -9.2 | pass |
| target above band 0 at fine 0 (114.56 MHz) | tt | never | 0 | | | pass, cal_fail from the walk off band 0 |
| reference step 97.5 to 102.5 MHz | tt | 12.41 after the step | | | | pass |
| 5 LSB frequency error held in tracking | tt | never | 7 | | | pass |
| trim from a locked code of 220 | tt | 9.88 | 7 | 67 (67.7 expected) | -6.7 | pass |
| en low with ref stopped, then released | tt | 12.61 after release | | | | pass |
| drift from -40 to 125 °C and back over 40 µs | cold, hot | 14.96 | | | | fail |

Every cold start spends 64 cycles settling, 272 searching, 250 acquiring (500 with one walk), 137 to 219 trimming, 32 reacquiring, 216 in the ladder and 258 in the two lock windows. The slowest, slow at 97.5 MHz with one walk, locks in 16.04 µs against the specification's 20 µs. Lock is checked within 20 µs of enable, the phase error over the 512 cycles after lock must stay within 20 ps, and the trim must end within 20 ps of the lock point.

The drift case is a listed miss. At the band and code where the cold start locks, the hot table lies 129.3 MHz below the cold one, more than the whole fine range of 255 LSB (about 93 MHz at tt), so no band keeps the loop in range from one end of the temperature range to the other. The tracking integrator also moves by at most α (about 1.8·10^-4 LSB) a cycle, which follows about 0.36 LSB in 20 µs. Lock was lost 1.8 % of the way into the first ramp, after about 2.3 MHz of drift.

`make synth-check` synthesises rioma_ctrl with yosys (`read_slang`, `synth -top rioma_ctrl`) and fails on a latch, a multiple driver or a missing report. It gives 6170 generic cells. No liberty mapping or timing is part of it.
