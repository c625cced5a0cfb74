# Loop logic

rioma_ctrl runs on ref, the squared reference, except for the second stage of its ΣΔ, which runs on ck_sd (DCO/8) from the divider chain, and steers the DCO's band and fine banks from the phase detector's early decision. After enable it finds the band by counting fb edges, pulls the loop in, trims the proportional gain against the measured fine gain, steps the gains down to the tracking gear and then watches for lock. fb clocks nothing but a Gray-coded counter of its rises, which ref samples through a two-flop synchroniser together with a copy of fb's level, so that both edges are counted. en resets the logic asynchronously. Because ref stops while the bias is down, the reset is released only after two ref edges, and the whole sequence starts again.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | ref |
| ck_sd | in | DCO/8 from the divider's second stage, about 400 MHz; still while the bias is down |
| fb | in | divided oscillator, clocks only the edge counters |
| early | in | detector decision, high when fb rose before ref |
| en | in | asynchronous reset of everything but the registers |
| reg_reset_n | in | asynchronous reset of the register block |
| reg_we, reg_addr[3:0], reg_wdata[15:0] | in | synchronous register write on ref |
| reg_rdata[15:0] | out | registered read of reg_addr |
| band[3:0] | out | MIM band, a higher band is slower |
| fine_t[14:0], fine_b[3:0] | out | fine code c as c >> 4 thermometer units of 16 LSB and fine_b = c & 15, registered on ck_sd |
| lock | out | lock detected, never high with cal_fail |
| cal_fail | out | calibration failed, held until en falls |

## Loop filter

The integrator holds unsigned 8.18 LSB. early is sampled on the falling edge of ref, so a decision reaches the banks about one reference cycle after it is made, and the proportional path has two cycles of delay in all. early = 1 means that fb rose before ref, so the DCO is fast and the code rises (a rising code adds capacitance). The integrator steps by α on a rising-edge copy of the decision, one cycle later than the proportional path, so that its one sum has a whole cycle. The integrator saturates at 0 and at the top rather than wrap.

## Fine code and the ΣΔ

The fine level is dithered in two stages, so that one LSB is held for a ck_sd cycle (2.5 ns) instead of a reference period, which moved the phase by 1.14 ps at tt.

- On ref's rising edge both next levels are formed from the integrator of the cycle before: the integrator plus and minus β in 8.10 LSB, clamped at 0 and at 254 3/4, plus a residue, and rounded to 8.2 LSB (a code and a 2-bit fraction). A decision's residue is carried two cycles later, because the decision is sampled only half a cycle before the next levels are formed and a sum that waited for it missed setup by 1.1 ns at the slow view. The rounding error is then shaped by 1 - z^-2, which still returns every residue, so the mean level stays exact.
- On ref's falling edge early and both levels are written into one of two entries, and the bit latest toggles. An entry holds for two reference cycles. A forced code (the search's and the trim's codes, the code override) is written on the same path, with no fraction, so it reaches the banks as a decision does. early is also sampled into a flip-flop of its own for the integrator and the sequencer.
- Each entry's bank words (thermometer, binary, binary plus one, the wrap into the next unit, the fraction) are decoded in the ref domain. The ck_sd stage synchronises latest, its first flip-flop on ck_sd's falling edge and its second on the rising edge, and takes the newest entry's words into a register. In lock ck_sd rises within a few hundred picoseconds of ref's falling edge, where latest toggles, and a rising-edge first stage would sit on the toggle in every cycle. Its latency then alternated between two and three ck_sd cycles with the DCO's phase, which weighted the levels unevenly by cycle length and left the acquisition's mean code about 2 LSB above the applied one, so the trim ended up to 66 ps off (logic bench, before the falling-edge stage).
- A 2-bit accumulator on ck_sd adds the entry's fraction every cycle, and its carry, registered, chooses the code plus one a cycle later. An adder's carry and the bank multiplexers in one cycle missed setup by 1.65 ns at the slow view.
- The banks show the start point until an entry of the released loop reaches the ck_sd stage, which is held in reset by en and released by two ck_sd edges, so the logic starts with ck_sd still.

A decision therefore reaches the banks 11.3 to 14.0 ns after the ref edge that made it, over every phase of ck_sd against ref at periods of 2.44, 2.5 and 2.56 ns, and about 12.4 ns in lock, against 10 ns with the ΣΔ at the reference rate and the plan's 11 to 13.5 ns (control bench, a listed miss). A change of β or of the integrator reaches them one cycle later than before, because the levels are formed an edge ahead. The level that the sequencer averages in acquisition, and that REG_CODE reads back, is the latest entry's level in 8.2 LSB.

The fraction widths are the fewest that keep the gains' truncation under 3 %:

- The tracking α is n · TRIM / 256 in units of 2^-18 LSB. The smallest trim count of the cold starts is 56 (fast, 102.5 MHz), and n = 51 is the smallest that the DCO's largest fine LSB can give, where α is 39.8 units and its truncation at most 2.5 %. With 17 bits it would be 19.9 units and up to 5 %, so the integrator keeps 18 fraction bits.
- The tracking β is n · TRIM in the same units, about 0.039 LSB at n = 51. The proportional path carries 10 fraction bits, in which that β is 40 units and its truncation at most 2.5 %.
- α is held in 21 bits, so preset values of 8 LSB and more are not taken (ALPHA_HIGH holds bits [20:16]).

| gear | β | α | length |
|---|---|---|---|
| pull-in | 60 LSB | 4 LSB | first 64 cycles of each acquisition |
| acquisition | 32 LSB | 2 LSB | rest of the 250 acquisition cycles, and 32 cycles after the trim |
| ladder | halves every 24 cycles | β/64 | until β would fall below the tracking β |
| tracking | n · TRIM (β·LSB time = 0.06 ps by default) | β/256 | until loss of lock |
| return | 1 LSB | 1/8 LSB | after a long run in tracking, 24 to 768 cycles, then the ladder |

The ladder compares β/2 with the tracking β once a cycle. β is a power of two on every ladder step, so the comparison is a mask of β's bits at and below each position against the tracking β, with no subtraction.

## Start-up sequence

| state | code | cycles | loop | what happens |
|---|---|---|---|---|
| IDLE | 0 | until release | open | banks show band 8, code 72, or the preset |
| SETTLE | 1 | 64 | open | band 8, code 72 |
| SEARCH | 4 | 4 × 68 | open | binary search on the band at code 72 |
| ACQUIRE | 2 | 250 a band | closed | pull-in and acquisition gears from code 128 or a released override's code, band walk |
| TRIM_WAIT | 5 | up to n | held | held code, then the offset code from the third cycle, waits for the flip at the anti-lock point |
| TRIM_COUNT | 6 | n | held | counts reference cycles to the flip at the lock point |
| TRIM_END | 7 | 24 | held | phase steps back onto the lock point |
| REACQUIRE | 8 | 32 | closed | acquisition gear from the held code, or after a walk in tracking |
| LADDER | 9 | 24 a step | closed | β halves every step, after the return gear when lock was lost on a run |
| TRACK | 10 | until loss | closed | tracking gear, lock detection, band walk near a rail, acquisition again two windows after a return without lock |
| PRESET | 3 | until en falls | closed | preset band, level and gains |
| FAIL | 11 | until en falls | held | cal_fail |

### Band search and walk

Each of the four search steps sets the next band bit, waits 3 cycles for the DCO and the synchronisers, and counts both fb edges for 64 reference cycles. The count of both edges is twice the rises less the level of fb, both taken through the synchroniser. An edge close to a ref edge can reach the count and the level in different cycles, which moves one edge between neighbouring counts and never adds up. A count above 128 means that the DCO runs fast, so the bit stays set. One edge in 128 resolves 25 MHz at the output.

The search runs with the fine code at 72 (SEARCH_CODE). The band it keeps is the slowest one that is still fast at the search code, so the target lies between the search code and about one band step (some 100 LSB) above it. At code 128 the targets landed between 128 and about 228, and eight of the fifteen cold starts of loop_tb walked once because their mean code lay above 208. From code 72 they land around mid-scale. Acquisition starts from code 128.

At the end of acquisition the band walks by one if the mean bank code of its last 128 cycles lies more than 80 LSB from mid-scale, or if the count of the last 64 acquisition cycles is more than 2 edges from 128. The mean and the count catch a target outside the fine range, where the loop keeps slipping cycles and the integrator can end anywhere. In band 0 and band 15 the mean code walks off only within 8 LSB of its rail (below 8 or above 247), because a target at code 230 of band 15 can still be reached there. A pull-in of more than about 100 LSB from mid-scale can hold the integrator at a rail for most of the 250 cycles (at code 15 of band 0 the mean was code 1). A walk off an end band is therefore taken only when a second acquisition, which starts where the first ended, also calls for it. A walk loads the integrator with mid-scale and acquisition starts again.

A walk that would reverse the previous one is not taken. When the count is good and the mean code lies at least 8 LSB from both rails (8 to 247), the present band is kept and the trim follows. Near a band step of 160 LSB a target can lie more than 80 LSB from mid-scale in both neighbouring bands, and the pull-in's time at a rail or the acquisition gear's limit cycle then moves the mean past the walk threshold in each. The model's short table at slow has a step of about 159 LSB between bands 1 and 2, and at 102.5 MHz the target lies near code 207 of band 1 and code 45 of band 2. A code kept near a rail is moved later by the band walk in tracking.

### Band walk in tracking

A band holds about 93 MHz of fine range at tt, and the DCO moves by about 130 MHz from -40 to 125 °C, so a locked die must be able to change band without a restart. In tracking, when the integer part of the integrator is below 32 or above 223, the band steps by one toward relief (up when the code is high). The integrator is loaded with the present code shifted against the walk by the band step in LSB, and the loop goes through REACQUIRE and the ladder to TRACK without the search or the trim. Lock drops during the walk and returns through the usual two windows.

The band step in Hz is not known to the logic, so the shift is estimated from the trim. With the fine gain f0/(2nk) per LSB, a band step ΔfB is D = ΔfB · 2nk / f0 LSB, and the logic takes D = n · BAND_STEP / 256. The reset value of BAND_STEP (GEAR [15:4]) is 379, which is 37 MHz at f0 = 3.2 GHz and k = 64 (D = 100 LSB at n = 68). An error in the estimate is taken up by the acquisition gear in REACQUIRE.

No walk is taken off band 0 or band 15, or back against a walk made since the last lock. A rail reached in tracking where no walk is allowed restarts the search. The shift is summed, one BAND_STEP for each counted trim cycle, so that no product is formed in one cycle.

### Gain trim

The loop is held and the fine code is set to the held code offset by k = 64 LSB toward mid-scale, so a locked code of 220 trims at 156 and never clips. The banks show the held code for two cycles first, while the offset code is formed from it. Both signs of every forced code of the trim are formed a cycle ahead, so the decision only selects between them. The held code is the mean bank code over the last 128 acquisition cycles, which lies within about an LSB of the code that matches the reference. The phase then slips by a whole fb period in 2n cycles. The trim waits for the flip of early at the anti-lock point, counts the n reference cycles up to the flip where fb's rising edge crosses ref, and ends there.

The fine gain is f0/(2nk) per LSB, so the LSB time is T_ref/(2nk). The tracking β is n times the TRIM register, accumulated during the count, and β·LSB time = TRIM · 2^-18 · T_ref / 128. The default of 280 gives 0.083 ps at 100 MHz. With the ΣΔ at the reference rate it was 200 (0.060 ps). The ΣΔ at ck_sd and the block inputs from the detector's and the divider's own runs raised the detector's σ, which lowers its gain, so at 232 the model's bandwidth fell to 0.955 MHz at slow at its worst fraction. At 256 it was 1.09 to 1.38 MHz at slow, and at 280 1.21 to 1.51 MHz at slow and 1.85 to 2.58 MHz at fast, with peaking at most 0.77 dB (model bench runs of the logic before the CI run, worst over fractions, references and four seeds).

A slip step s is the phase that the 64 LSB offset moves in one cycle, T_ref/(2n) (98 ps at n = 51 and 51 ps at n = 99). The end of the trim has the following latency, counted in rising edges of ref. The first decision past the lock point is made at edge E-1, where the phase is f·s past it (0 ≤ f < 1).

| edge | what happens | phase past the lock point |
|---|---|---|
| E-1 | first decision past the lock point | f·s |
| between E-1 and E0 | early sampled on the falling edge | |
| E0 | sequencer sees the flip, enters TRIM_END and registers the held code 32 LSB back | (1 + f)·s |
| E1 | banks take that code | (2 + f)·s |
| E1 to E6 | five cycles at half the slip rate, back toward the lock point | (f - 0.5)·s at E6 |
| E7 | 16 LSB step chosen from the decision at E6 | |
| E8 to E9 | banks 16 LSB off the held code for one cycle | |
| E10, E13, E16, E19, E22 | steps of 10, 6, 4, 2 and 1 LSB chosen, each from the decision that follows the cycle of the step before | |
| E24 | REACQUIRE, the integrator loaded with the held code | |

The phase has therefore passed the lock point by two to three slip steps (up to about 290 ps at n = 51) when the code changes, and the five cycles at 32 LSB leave it within half a slip step. The steps of 16, 10 and 6 LSB are each smaller than the sum of those after them, so a decision that the detector's noise flips near zero is made good later.

### Lock detection

Lock is asserted after two successive 128-cycle windows in tracking in which:

- the integrator moves by at most 1/8 LSB, taken on the integrator truncated to 1/64 LSB over the window's first 127 cycles, because the difference is registered; at the tracking gear this cannot fail (α = β/256 moves at most 0.032 LSB in a window), so the early count below is the tighter rule,
- early is high in 32 to 96 of the 128 decisions,
- no run of equal decisions reaches 24, counting runs that began in the window before, on a rising-edge copy of early,
- the edge counter sees 256 ± 2 fb edges.

The count is what catches a loop that follows a reference it cannot reach. Loss of lock is armed only after lock. A window count outside 256 ± 2 or an integrator rail restarts the band search and the timeout.

### Recovery after a run

In tracking, 32 equal decisions move the phase by only about 1.6 ps, so a reference phase hit of a few picoseconds or a frequency step of a fraction of an LSB ends in such a run without any slip. A run of 32 after lock drops lock and puts the loop in the return gear (β = 1 LSB, α = 1/8 LSB) without the search or the trim. The return gear keeps its 24-cycle step while early flips fewer than 6 times in a step, for at most 32 steps, because a loop that still slews or rings flips once or twice a step, while a settled one flips every two to four cycles. The ladder then steps the gains down to the tracking gear, and lock returns through the usual two windows.

A frequency step larger than about 10 LSB cannot be taken up at β = 1 LSB before the phase slips a whole cycle. A run of 200 decisions in the return gear, or two windows in tracking after the return without lock, therefore start acquisition again in the same band from the present code, followed by the trim, the ladder and tracking. Acquisition does not follow at once, because at β = 32 LSB a phase hit rings at 111 to 182 ps pp for about 500 cycles, against 4.9 ps pp at β = 1 LSB. The start-up cold starts never take this path, because lock after two windows is part of the 20 µs budget.

### Calibration failure

cal_fail is raised on a walk off band 0 or band 15 that a second acquisition confirms, a walk that reverses the previous one with the mean code within 8 LSB of a rail or a count more than 2 edges from 128 (a target between two bands, which the specification's 20 % band overlap rules out), or 4096 cycles without lock from enable, from a restarted search or from a code override's release. The timeout stops at the first lock and runs again only from a restarted search or such a release, so a loop that has locked never raises cal_fail from tracking or from its recovery. A rail in tracking where no walk is allowed restarts the search. The timeout stops under a code override and never runs in PRESET or IDLE. On cal_fail the loop is held at its present codes, lock stays low, and only en low clears it.

## Registers

Sixteen words of 16 bits are written and read synchronously on ref. The register block has its own reset, so a preset survives en low. Every word resets to the value that a calibrated cold start needs, so en rising with no register written runs the whole sequence.

| address | name | contents | reset |
|---|---|---|---|
| 0 | CONTROL | bit 0 preset mode | 0 |
| 1 | BAND | preset band [3:0] | 8 |
| 2 | INTEGRAL | preset integer level [7:0], also the start of acquisition under a band override | 128 |
| 3 | FRACTION | top 16 of the 18 fraction bits | 0 |
| 4, 5 | BETA_LOW, BETA_HIGH | preset β [15:0], [23:16] in 2^-18 LSB | 32 LSB |
| 6, 7 | ALPHA_LOW, ALPHA_HIGH | preset α [15:0], [20:16] in 2^-18 LSB | 2 LSB |
| 8 | TRIM | tracking β per cycle of the trim count, 2^-18 LSB | 200 |
| 9 | LOCK | [5:0] run that spoils a window, [11:6] run that loses lock, [15:12] edge tolerance (at most 15) | 24, 32, 2 |
| 10 | OVERRIDE | bit 0 band override, bit 1 code override, [7:4] band, [15:8] fine code | 0 |
| 11 | GEAR | bit 0 the ladder ends at the preset gains of words 4 to 7 instead of the trimmed ones, [15:4] BAND_STEP, band step per trim count in 1/256 LSB | 0, 379 |
| 12 | TRIM_COUNT | trim count n [9:0] (read only) | |
| 13 | TRACK_BETA | trimmed β [23:8] in 2^-10 LSB, the running sum during a trim count (read only) | |
| 14 | CODE | integrator integer part [15:8], fine code [7:0] (read only) | |
| 15 | STATUS | state [11:8], band [7:4], cal_fail bit 1, lock bit 0 (read only) | |

A band override skips the search and every walk, and acquisition then starts from the INTEGRAL level. A code override drives the banks with the given code and holds the integrator, the sequencer and the timeout, and lock drops. On release the banks keep the override code for two more cycles while the integrator takes it. A loop in acquisition, the trim, REACQUIRE, the ladder or tracking then acquires again from that code in its band, with the pull-in gear, the trim, the ladder and tracking after it, and the timeout runs again from the release. The phase has run free under the override, up to half a reference period, and only the pull-in gear takes that up. A release in SETTLE goes on with the settling, and one in the search repeats the step's wait and count. In PRESET only the integrator is loaded, and in FAIL the loop stays failed until en falls.

In preset mode the band, integrator and gains load at reset release and the loop closes at the third ref edge, which applies the decision of the second. The sequencer stays in PRESET and lock detection does not run. The transistor loop bench starts this way through the d_cosim shell rtl/cosim/rioma_cosim.sv.

## Verification

The logic benches run in Icarus through tests/rtl/run.py, and pytest runs them all (tests/test_rtl.py).

| bench | checks |
|---|---|
| units_tb | loop filter, level clamp, ΣΔ and decode against hand-computed values |
| ctrl_tb | preset start and a preset held for 5000 cycles, the delay from a decision to the banks, restart, registers, the open-loop search, the pull-in step, the code override and the end of the trim against a phase model |
| reset_tb | every output bit in every cycle from the first reset, every register word read with en low and in tracking, the loop closed around the plant into tracking, and en toggled while ref is stopped |
| loop_tb | the closed loop around the model's plant, one named check a case |
| model/standin | an older behavioural loop in preset mode that checks the signs and the decision timing |

loop_tb closes both of rioma_ctrl's loops around model/rioma_plant.sv with the DCO tables of the dco bench runs (tests/cases/dco_table_CORNER.csv, where cold and hot are tt at 1.8 V and -40 and 125 °C), 0.4 ps rms of detector noise and seed 11. The case of a target between two bands reads the short table of the model bench's run at slow after the output buffer's input load change (tests/cases/dco_table_slow_short.csv), and steps the reference phase to 4.6 ns, near half a period, as acquisition starts, which gives the longest pull-in. The cold starts below come from the rtl bench of the CI run of commit 97211d8 (model with schematic DCO tables, TRIM at its reset value of 280); the other rows are from the runs before the ΣΔ moved to ck_sd, and the README gives the recovery cases of that CI run.

| case | corner | lock (µs) | band | n | trim end (ps) | result |
|---|---|---|---|---|---|---|
| cold start, 97.5 MHz | tt | 12.76 | 10 | 73 | -7.0 | pass |
| cold start, 100 MHz | tt | 12.38 | 7 | 68 | 5.3 | pass |
| cold start, 102.5 MHz | tt | 12.03 | 5 | 67 | 0.1 | pass |
| cold start, 97.5 MHz | slow | 13.08 | 5 | 87 | -33.5 | fail, listed miss (trim end) |
| cold start, 100 MHz | slow | 12.78 | 3 | 89 | -6.2 | pass |
| cold start, 102.5 MHz | slow | 12.42 | 1 | 87 | -26.4 | fail, listed miss (trim end) |
| cold start, 97.5 MHz | fast | 12.53 | 14 | 61 | -2.8 | pass |
| cold start, 100 MHz | fast | 12.19 | 12 | 59 | -0.4 | pass |
| cold start, 102.5 MHz | fast | 12.07 | 9 | 57 | -2.7 | pass |
| cold start, 97.5 MHz | cold | 12.61 | 11 | 65 | 6.2 | pass |
| cold start, 100 MHz | cold | 12.24 | 8 | 61 | 2.5 | pass |
| cold start, 102.5 MHz | cold | 11.91 | 7 | 60 | 6.3 | pass |
| cold start, 97.5 MHz | hot | 12.89 | 7 | 78 | 1.7 | pass |
| cold start, 100 MHz | hot | 12.51 | 5 | 76 | 1.2 | pass |
| cold start, 102.5 MHz | hot | 12.14 | 2 | 72 | 0.5 | pass |
| target above band 0 at fine 0 (114.40 MHz) | tt | never | 0 | | | pass, cal_fail from the walk off band 0 after two acquisitions |
| target at code 230 of band 15 (91.52 MHz) | tt | 14.17 | 15 | | | pass |
| target at code 25 of band 0 (110.74 MHz) | tt | 11.32 | 0 | | | pass |
| target at code 15 of band 0 (110.87 MHz) | tt | 13.57 | 0 | | | pass, two acquisitions |
| target between bands 1 and 2 at slow, 102.5 MHz | slow, short table | 15.17 | 2 | 103 | -0.5 | pass, one walk, the walk back refused |
| reference step 97.5 to 102.5 MHz | tt | 12.43 after the step | | | | pass |
| 5 LSB frequency error held in tracking | tt | never | 7 | | | pass |
| trim from a locked code of 220 | tt | 9.92 | 7 | 68 (67.7 expected) | -0.9 | pass |
| en low with ref stopped, then released | tt | 12.61 after release | | | | pass |
| window with an fb count off by 3 (259 edges) before lock | tt | 513 cycles into tracking | 7 | | | pass, no lock at that window or the next |
| slow drift from -40 to 125 °C | cold, hot | 11.03, then within 3.61 of each walk | 5 at the end | | | pass, four walks, no search, every window within 256 ± 1 edges |
| drift from -40 to 125 °C and back over 40 µs | cold, hot | 12.50 | | | | fail, listed miss |

Every cold start spends 64 cycles settling, 272 searching, 250 acquiring (500 with one walk), 143 to 210 trimming, 32 reacquiring, 192 (slow) or 216 in the ladder and 258 in the two lock windows. None of the fifteen cold starts walks in acquisition. The slowest, slow at 97.5 MHz, locks in 13.13 µs, and the case between bands 1 and 2, which walks once, in 15.17 µs, against the specification's 20 µs. Lock is checked within 20 µs of enable, the phase error over the 512 cycles after lock must stay within 20 ps, the trim must end within 20 ps of the lock point, and lock must come after at least two whole windows in tracking (it comes after 258 cycles in every cold start).

The recovery cases start from a cold start at tt and 100 MHz, wait for lock and 300 cycles, apply the disturbance at once and watch 6000 cycles. Each checks cal_fail low in every cycle from the disturbance on, lock back and held over the last 512 cycles, the DCO within 1e-3 of 32 times the reference, and the phase error within 20 ps over the last 512 cycles. The DCO steps are made by the plant's step_oscillator at the local LSB, and a positive step makes the DCO faster.

| disturbance after lock | relock after it (µs) | largest phase error (ps) | path | result |
|---|---|---|---|---|
| 20 ps reference phase step | 4.34 | 20.2 | return gear | pass |
| 0.2 LSB DCO step (cold table blended toward hot) | 4.40 | 7.7 | return gear | pass |
| 100 ps reference phase step | 5.57 | 100.8 | return gear | pass |
| DCO +5 LSB | 8.44 | 276.7 | return gear | pass |
| DCO -5 LSB | 8.42 | 264.5 | return gear | pass |
| reference +0.07 % | 9.62 | 357.8 | return gear | pass |
| DCO +30 LSB | 11.24 | 4946 | acquisition again, band kept | pass |
| DCO -30 LSB | 11.22 | 4934 | acquisition again, band kept | pass |
| DCO +100 LSB | 23.30 | 4990 | acquisition again, then a walk to band 8 | pass |
| DCO -100 LSB | 20.79 | 5056 | acquisition again, band kept | pass |
| reference -1 % | 23.57 | 4999 | acquisition again, then a walk to band 8 | pass |

None of them restarts the search, and cal_fail stays low in all. Steps of 30 LSB and more slip cycles in the return gear, which is why their largest phase error is about half a period, and relock through acquisition. The two slowest take 21 to 24 µs, because they walk a band after the second acquisition.

The code override cases hold OVERRIDE bit 1 for 1000 cycles (10 µs), then write OVERRIDE 0 and watch 6000 cycles. Each checks cal_fail low in every cycle from the release on, lock back within 20 µs of the release and held over the last 512 cycles, and the tracking cases also that the timeout runs again 8 cycles after the release. The tracking cases start from a cold start at 100 MHz, wait for lock and 300 cycles, and hold the locked code or a code 40 LSB from it toward mid-range. The start-up cases at tt set the override with code 127 in the cycle the state is entered. The figures are from the rtl bench of the CI run of a8c7781.

| override | corner | released in | relock after the release (µs) | result |
|---|---|---|---|---|
| locked code 167 | tt | TRACK | 8.99 | pass |
| code 127, 40 LSB from 167 | tt | TRACK | 8.98 | pass |
| locked code 192 | slow | TRACK | 9.40 | pass |
| code 152, 40 LSB from 192 | slow | TRACK | 11.99 | pass, a walk to band 4 |
| locked code 84 | fast | TRACK | 8.81 | pass |
| code 124, 40 LSB from 84 | fast | TRACK | 8.80 | pass |
| code 127 | tt | SETTLE | 12.27 | pass |
| code 127 | tt | SEARCH | 11.66 | pass |
| code 127 | tt | ACQUIRE | 8.98 | pass |
| code 127 | tt | TRIM_WAIT | 8.99 | pass |
| code 127 | tt | TRIM_COUNT | 8.96 | pass |
| code 127 | tt | TRIM_END | 8.98 | pass |
| code 127 | tt | REACQUIRE | 8.99 | pass |
| code 127 | tt | LADDER | 8.97 | pass |

A release after the trim takes a whole acquisition, trim, ladder and two lock windows, about 9 µs, against the return gear's 4.8 µs that a release at the locked code took before. Each case above samples one release phase. `make override-sweep` repeats every case at 12 release phases, the override held 1000 to 1209 cycles in steps of 19 (40 LSB off, the phase slips a period in about 220 cycles), outside CI (9 CPU-minutes on the sequencer of commit a8c7781). Every phase relocked with cal_fail low; the worst relock was 8.99 µs at tt, 11.99 µs at slow 40 LSB from the locked code (mean 9.66 µs, standard deviation 0.75 µs, one phase walking to band 4), 9.03 µs at fast, and 12.32 µs after a release in SETTLE, 11.71 µs in SEARCH and 8.99 µs in each later start-up state at tt, with standard deviations of 0.01 to 0.09 µs elsewhere. loop_tb checks the sweep's statistics against known answers in CI.

The slow drift case ramps table_blend from the cold to the hot table over 2 ms of simulated time. To keep the run short, the case writes TRIM to 64 times its reset value, so that the tracking integrator slews at about 1000 LSB/ms against a drift of about 175 LSB/ms. The ramp pauses while lock is low, because at this rate the integrator would move by more than the lock rule's 1/8 LSB in a window. A real temperature drift is far slower than the default gear's slew of about 17 LSB/ms, so the case checks the walks and the relock, not the slew of the default gear. The fb edges are counted by the bench in every 128-cycle window from lock to the end of a case, and the window must hold 256 ± 2 of them.

The drift case over 40 µs fails and stays in as a listed miss. At the band and code where the cold start locks, the hot table lies 129.4 MHz below the cold one, and the ramp covers that in 20 µs, about 1000 times faster than the default tracking integrator can follow (it moves by at most α, about 1.8·10^-4 LSB, a cycle). Lock was lost 1.9 % of the way into the first ramp, after about 2.5 MHz of drift (129.8 MHz a blend in this run).

### Listed misses

A check that fails today stays in the bench and is named, with its reason, in tests/rtl/listed_misses.txt (bench, check and reason on one line). Four are listed: the drift case over 40 µs, the trim's end at slow at 97.5 and 102.5 MHz, and the control bench's delay from a decision to the banks against the plan's 13.5 ns. tests/rtl/run.py and the rtl bench read that list:

- A listed check that fails still prints its FAIL line, and the runner adds a MISS line with the reason. It is counted in listed_misses and not in rtl.failures.
- Every other failed check, and a bench that does not finish or whose own count disagrees with its log, is counted in rtl.failures.
- A listed check that passes is counted as a pass and reported by a MENDED line and by listed_misses_passing, so that it can come off the list.
- A listed check that does not run exactly once is a failure, because a renamed or dropped case would otherwise leave the list stale.
- Every check of loop_tb is named in tests/rtl/loop_checks.txt, and a whole run fails unless each of them ran exactly once and no other ran. The closed-loop bench is therefore run once in CI, by the rtl bench, and pytest tests only this bookkeeping on short made-up logs.

The rtl bench, which runs the closed-loop bench, therefore gives failures = 0 and listed_misses = 3 on the logic as it stands (`signoff sim signoff/rioma.toml rtl`, 84 s of CPU).

### Fixes and their cases

- A long run in tracking restarted the band search, so a 20 ps reference step or a 0.2 LSB DCO step cost 12 to 15 µs without a valid clock and a cycle slip. It now drops into the ladder. Cases: 20 ps reference step after lock, 0.2 LSB DCO step after lock (loop_tb). Both failed before, with a search restart and a window of 262 and of 251 edges.
- The timeout in PRESET. The RTL already kept the timeout out of PRESET. The cases (ctrl_tb, preset held for 5000 cycles) pass, and they fail when the timeout is allowed to run in PRESET.
- Drift in tracking. The band walks near a rail with the integrator shifted by the estimated band step. Case: slow drift from -40 to 125 C (loop_tb). It failed before, with two search restarts and windows of up to 263 edges.
- The latency of TRIM_END. The RTL was right and this note was not. Cases: trim at n = 51 and n = 99 with the crossing at 0.2 and 0.8 of a slip step (ctrl_tb), where the model locks at the held code. The 32 LSB cycles end at -0.3 and +0.3 slip steps and the trim within 0.4 ps. They pass on the RTL before and after.
- Search at code 72. Walks in acquisition fell from eight of the fifteen cold starts to two, and the slowest lock from 16.04 to 16.01 µs. The start point checks of ctrl_tb expect code 72.
- Walk back between two bands. Case: target between bands 1 and 2 at slow, 102.5 MHz (loop_tb). It raised cal_fail before, after a walk to band 2 and a call to walk back (doc/failures/rtl-walk-dead-zone.md).
- End bands. Cases: target at code 230 of band 15, target at code 25 of band 0, target at code 15 of band 0 (loop_tb). All three raised cal_fail before, and the last one also with the 8 LSB rule alone.
- Level clamp. Cases: pull-in level clamps at 255 and at 0 (units_tb). The RTL already clamped, and they pass before and after.
- Code override. Cases: code override holds the integrator, the sequence and the timeout, and override release loads its code and acquires again (ctrl_tb). Before, the timeout raised cal_fail under the override.
- Code override released after the trim. Cases: the override releases in tracking and in each start-up state (loop_tb). On the old logic 11 of them fail: the three 40 LSB relocks, the six timeout restarts and the releases in REACQUIRE and the ladder. A release in REACQUIRE, the ladder or tracking ran 32 cycles of REACQUIRE, and the loop stayed unlocked in TRACK (40 LSB from the locked code, at all three corners) or failed (code 127 in REACQUIRE and the ladder at tt) (doc/failures/rtl-override-release.md).
- The move rule of the lock windows is kept and described above as the looser one.

- Lock lost in tracking. Cases: the DCO, reference and phase steps after lock (loop_tb). All nine raised cal_fail 41.3 µs after the disturbance on the logic before the return gear (doc/failures/rtl-lock-loss-cal-fail.md).
- Decision to banks. Case: a decision reaches the banks at the next edge and not before (ctrl_tb).
- Window count. Case: a window whose fb count is off by 3 before lock (loop_tb). With a count off by 2 the same case fails, so the check has teeth.

## Size

`make synth-count` runs Yosys's generic synthesis of rioma_ctrl (`read_slang`, `synth -top rioma_ctrl`), and `make synth-check` the same with a check that fails on a latch, a multiple driver, a missing report or more than 3,500 cells (the plan's budget). The lean logic gave 3,493 cells with the ΣΔ at the reference rate. With the ΣΔ's two stages and the code override's release into acquisition it gives 3,902, over the budget, and the budget's test in tests/test_rtl.py is a listed miss (logic_cells on the pending list). The parts, each synthesised alone:

| part | cells | note |
|---|---|---|
| sequencer | 1,686 | the acquisition's mean sums the 8.2 LSB level, three bits wider than the code it summed before; 49 cells for the override's release into acquisition |
| registers | 563 | 407 of them the read-back of the sixteen words |
| first ΣΔ stage and its entries | 551 | both levels with their residues, two entries of 22 bits written on ref's falling edge, the level register that the sequencer reads |
| ck_sd stage | 177 | synchroniser, each entry's bank words decoded apart, the newest entry's register, accumulator, carry and bank registers |
| lock detector | 347 | unchanged |
| integrator | 329 | unchanged |
| edge counter | 125 | unchanged |

Sharing one adder between the code sum, the trim's β and the band shift, and reading the words through an indexed array, each gave more cells in the generic synthesis than they saved (1,741 and 608 cells for the sequencer and the registers), so neither was kept. The flow maps the logic into the kit's cells (doc/flow.md).
