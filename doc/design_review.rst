Design review
=============

The plan was broken down by reading it and working concrete cases through it with arithmetic, with no circuit simulation: headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time of the longest run. Each fault below came with a failing case. The fix is in the design, and the last column names the run or bench that covers it, or the part that it still waits for. No limit of the specification was eased to close a case.

Faults of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Tracking gear sized without the loop delay. With three cycles of delay, β·LSB time of 0.049 ps and α = β/64, the loop at σ = 0.35 ps gives 2.96 MHz and 0.94 dB, and 5.2 MHz at σ = 0.25 ps.
     - serious
     - early is sampled on the falling edge of ref (two cycles of delay), β·LSB time is 0.05 ps and α = β/256 with 18 fraction bits, which gives 1.1 to 2.2 MHz and at most 0.5 dB over σ = 0.36 to 0.65 ps.
     - The falling-edge sampling and the 18 fraction bits are in the loop filter and its logic tests. bandwidth and peaking rows (model bench), with sigma_ps printed beside them.
   * - DR-2
     - A fine LSB of 250 kHz is below the smallest cap_var_lvt step, and units of unequal devices step 1.7 and 0.3 LSB.
     - serious
     - One LSB is one minimum varactor per side, and every unit is built of that device.
     - dco bench, fine codes 0, 64, 128, 192 and 255 in three bands, printed as fine_lsb_mhz. At tt one pair steps 0.365 MHz in band 7, 9 % under the plan's 0.4 MHz, and 0.300 to 0.447 MHz from band 15 to band 0.
   * - DR-3
     - Adjacent bands overlap by only 12.5 % at the slow corner, where the MIM rises 14 % and the varactor swing falls up to 18 %.
     - serious
     - The fine range is about 2.6 coarse steps at tt.
     - band_overlap row at every corner (dco bench): 58.2 % at tt, 37.3 % at slow, 69.4 % at fast. ``make crossings`` at the four crossings: 49.7 to 71.0 % (doc/crossings.md).
   * - DR-4
     - The gain trim can end at the anti-lock point and the tracking gear then needs over 100 µs to lock.
     - serious
     - The trim ends on the flip where fb's rising edge crosses ref and restores the held code, then acquisition and a gear ladder follow.
     - lock_time row (model bench, cold start and a case with the integrator moved 3 LSB after the trim), and the logic bench's check of the trim's end within 20 ps of lock on every cold start.
   * - DR-5
     - The lock detector passes slow cycle slips.
     - serious
     - Two successive windows, integrator movement of at most 1/8 LSB, no run of 24 equal decisions.
     - Logic bench case with a 5 LSB frequency error held in tracking, the check on every cold start that lock comes after two whole windows in tracking, the model's assertion that lock implies a phase error within 20 ps, and the planted fault single_lock_window.
   * - DR-6
     - The DCO that presets the loop is not the loop's DCO, and a preset more than a few LSB off fails the 40-cycle loop.
     - serious
     - Every DCO measurement carries the loop's loads, options and maximum step, and the loop bench presets from its own short DCO run and checks the preset from the phase drift of a held-code run.
     - loop bench, preset_error_lsb and locked. The short DCO runs now let each code settle 10 ns and the preset is re-centred on the held run (doc/failures/loop-preset-corners.md).
   * - DR-7
     - A clkbuf_8 serializer entry cannot carry 3.28 GHz at the slow corner.
     - serious
     - The entry is clkinv_16 driving 60 fF behind 20 fF of wire, and duty_pct is the worse of obuf's output and the entry's output.
     - duty and duty_mismatch rows at every corner, and duty_cold_swing at the slow corner run at -40 °C with the DCO's 0.6 Vpp (obuf bench). The planted fault output_stage_widths.
   * - DR-8
     - en stops ref, the logic's only clock, so the logic freezes with lock high.
     - serious
     - en resets the logic asynchronously and is released after two ref edges.
     - Logic bench case with en low and ref stopped, and the Icarus reset test (logic_reset row).
   * - DR-9
     - DCO sweeps of 32 start-ups in several benches exceed CI's time.
     - serious
     - One transient a corner steps the codes on the running oscillator, and the loop bench makes only a short DCO run of its own.
     - Run times in the README. The whole loop takes 42 to 67 minutes a corner (make loop-full), so CI runs the specification's split run.
   * - DR-10
     - The trim offset clips at a rail for a locked code of 220.
     - minor
     - The offset points toward mid-scale.
     - Logic bench trim case from a locked code of 220.
   * - DR-11
     - cal_fail could never be raised.
     - minor
     - cal_fail on a walk off an end band, a reversed walk, or a 4096-cycle timeout.
     - Logic bench case with a target above band 0 at fine 0, which must raise cal_fail and never lock.
   * - DR-12
     - The lock budget was mis-added.
     - minor
     - The budget is kept in cycles and sums to 15.4 µs at 97.5 MHz.
     - lock_time row (model bench).
   * - DR-13
     - The fine LSB moves with frequency and corner, 1.1 to 1.5 ps.
     - minor
     - The limit-cycle budget allows 1.8 ps pp and the trim normalises β at the operating point.
     - limit_cycle row (model bench).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - Lock stays high with the output at the wrong frequency. After a reference step from 97.5 to 102.5 MHz in tracking, early flips about every ten cycles, no run of 32 equal decisions occurs and the integrator never reaches a rail, so lock stays high at 3.12 GHz.
     - serious
     - The lock detector counts fb edges in each 128-cycle window with the existing counters and needs 256 ± 2 for lock. A count outside that drops lock and restarts the band search.
     - Logic bench case of a reference step from 97.5 to 102.5 MHz in tracking, in which lock drops and returns at the new frequency.
   * - SR-2
     - Start-up accepts a band with too little fine range left for the temperature range. Locked at code 17 at -40 °C, the 6.8 MHz of margin is used up as the die warms to 125 °C.
     - serious
     - During start-up, the band walk acts whenever the integrator settles more than 80 LSB from mid-scale, not only within 16 LSB of a rail.
     - Logic bench cases of a drift from the -40 °C table to the 125 °C table. The measured DCO drifts about 130 MHz over the range, more than a band's fine range, so the tracking band walk of LR-3 is what holds lock for a slow drift (logic bench case "slow drift from -40 to 125 C"). The 40 µs drift of the plan's case fails and stays in the logic bench as a listed miss (tests/rtl/listed_misses.txt).

Cases from the review of the split loop run
-------------------------------------------

The first whole-transistor loop took 38 to 57 minutes a corner, so the plan moved to the specification's split run, with a model bench and a run-time budget. The change was reviewed the same way, by reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - The run-time table could not hold. Ten transistor cycles cost a quarter of a 38 to 57 minute run, the loop bench repeated the model bench's ISF and noise runs, and the fault that must move a model row reruns the model bench at every corner, which adds up to at least 267 CPU-minutes, over two hours on a 2-core machine.
     - serious
     - The loop bench runs no ISF or noise analysis, the model bench uses a short DCO table, and the whole CI run with its fault reruns stays within 150 CPU-minutes and 30 minutes of wall time on 8 cores. The fine bank is built of 19 varactor instances a side (15 thermometer units of 16 devices and binary units of 8, 4, 2 and 1) in place of 65, each device still the minimum one.
     - The CPU and wall time that .ci/run prints, and the run times a bench and corner in the README. Not met since the logic's flow joined CI: the flow alone takes about 70 CPU-minutes (ci_cpu_time on the pending list).
   * - CR-2
     - The agreement rows compared the model with its own oscillator table. A transistor DCO that moves 0.6 times the fitted phase per LSB passes both rows, and settling counted in whole cycles jumps between 3 and 5 cycles on a 2 ps change.
     - serious
     - The 20 ps reference step falls inside the ten transistor cycles, the model predicts those same cycles from the same state, both rows are taken there with times interpolated between edges, and the correction's slope must lie within 20 % of the local fine gain.
     - agree_settling and agree_bandwidth rows (loop bench).
   * - CR-3
     - Ten transistor cycles could report lock for a loop out of lock. A start one DCO period (312.5 ps) late still counts 32 and moves by the fitted slope, and so does fb swapped with fbb. An .ic start without a consistent coil current puts 0.26 A in a coil whose steady peak is 37 mA.
     - serious
     - fb − ref is measured at every reference edge, the first error must equal the settling run's last, early must match the error's sign beyond the aperture, each correction must reduce the error two cycles later, and the error must be back in the lock band by the last cycle. The tank, coil and divider start consistent with the settling run's phase.
     - Tests of the lock measurement with a start one DCO period late and with early inverted, both of which must give locked = 0.
   * - CR-4
     - Charge kicks at the loop deck's step measure the integrator. At 52 steps a cycle the trapezoidal rule moves the oscillator 0.59 ps a cycle against a kick response of at most 0.25 ps, and the lag lands on the ISF's mean, which sets the flicker estimate.
     - minor
     - The kick run uses 200 steps a cycle and kicks of +q and −q, and takes half their difference.
     - Known-answer test of the ISF script on a tank whose ISF is a sine with zero mean.
   * - CR-5
     - The 40-cycle whole-transistor run is shorter than the lock rule. At 4.4 ps a cycle the loop reaches ±10 ps at cycle 13 and holds 32 cycles only at cycle 44.
     - minor
     - ``make loop-full`` runs until the rule is met and then through the 20 ps step, about 80 cycles.
     - The recorded loop-full results at three corners in the README.

Cases from the review of the logic as built
-------------------------------------------

The logic departed from the plan in five places (a pull-in gear at the start of each acquisition, a walk on the mean bank code or a bad count, a trim that ends with phase steps, a ladder that keeps α = β/16 until its last two steps, and acquisition from the INTEGRAL register under a band override). The specification, the plan and the logic's own description were reviewed by reading and arithmetic, with no simulation, by a reviewer who had no part in the logic. Each case below failed on paper or was checked by a case of the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - A reference phase hit of about 3 ps restarted the band search. In tracking, 32 equal decisions correct only about 1.65 ps, so a 20 ps step after lock fired loss of lock and left the output without a clock for 12 to 16 µs.
     - serious
     - 32 equal decisions in tracking drop lock and re-enter the ladder at β = 1 LSB without the search or the trim. Only a window count outside 256 ± 2 or a rail that no walk relieves restarts the search.
     - Logic bench cases of a 20 ps reference step and a 0.2 LSB DCO step after lock, which restarted the search before the fix.
   * - LR-2
     - If the 4096-cycle timeout ran in preset mode, where lock detection does not run, a preset loop would open after 41 µs.
     - serious
     - None needed, the timeout never ran in PRESET. It now also restarts at every lock.
     - Control bench case of a preset held for 5000 cycles.
   * - LR-3
     - A band holds about 95 MHz of fine range and the DCO moves about 130 MHz from -40 to 125 °C, so a die locked at one end of the range cannot stay in its band, and the only recovery was a full restart.
     - serious
     - Within 32 LSB of a rail in tracking, the band steps by one, the integrator shifts by the band step in LSB estimated from the trim count (BAND_STEP register), and the loop re-acquires and runs the ladder without the search.
     - Logic bench case of a slow drift from the -40 °C table to the 125 °C table, run with the tracking gear 64 times faster to fit the bench's time. The drift of the plan's own case, over 40 µs, still fails and stays as the logic bench's listed miss, and the DCO's drift is on the pending list (doc/failures/dco-temperature-drift.md).
   * - LR-4
     - The description of the trim's end could not take back the overshoot it stated.
     - minor
     - The description was wrong, not the logic. It now gives the latency edge by edge (2 to 3 slip steps of overshoot).
     - Control bench cases of the trim at n = 51 and n = 99 with the crossing early and late in a cycle.
   * - LR-5
     - The band search left the code half a band high, so at the slow LSB about 45 % of targets walked and two walks took the lock time to 18.6 µs.
     - minor
     - The search runs at fine code 72. Cold starts of the logic bench that walk fell from 8 of 15 to 2.
     - Cold starts of the logic bench at three reference frequencies with five tables.
   * - LR-6
     - In band 0 and band 15 a reachable target at code 230 walked off the end band and raised cal_fail.
     - minor
     - In an end band the mean code walks off only within 8 LSB of the rail, and only after a second acquisition agrees.
     - Logic bench targets at code 230 of band 15 and codes 25 and 15 of band 0.
   * - LR-7
     - The fine level could wrap past 255 with the pull-in gain.
     - minor
     - None needed, the level saturates. Now stated in the logic's description.
     - Unit bench cases of the level clamped at 255 and at 0.
   * - LR-8
     - A code override during a run latched cal_fail after 4096 cycles and left the integrator at a rail.
     - minor
     - A code override holds the integrator, the sequencer and the timeout, and its release loads the code and re-acquires.
     - Control bench cases of the override and its release.
   * - LR-9
     - The lock rule on integrator movement (at most 1/8 LSB a window) can never fail in tracking, where α moves at most 0.032 LSB in a window.
     - minor
     - The rule stays as planned, and the description says that the early-count rule is the tighter one.
     - None, a description only.
   * - LR-10
     - At σ = 0.71 ps the tracking bandwidth with TRIM = 168 may fall to about 0.98 MHz, under the specification's 1 MHz.
     - minor
     - The model bench gave 0.95 MHz at 102.5 MHz and tt, where the level sits within 0.02 LSB of a whole code and the ΣΔ's long pattern lowers the detector's gain. TRIM was raised from 168 to 200 (β·LSB time 0.06 ps), which gave 1.08 to 1.51 MHz and at most 0.45 dB at tt.
     - bandwidth and peaking rows (model bench at every corner and reference frequency).
   * - LR-11
     - With a band step near or above 160 LSB (slow), a target can lie more than 80 LSB from mid-scale in both neighbouring bands. The walk back then raised cal_fail, and the model bench at slow did not lock at 102.5 MHz although both bands reach the target.
     - serious
     - A walk back in acquisition is refused and the present band kept for the trim while the count is good and the mean code lies at least 8 LSB from both rails. A walk back at a rail still raises cal_fail.
     - Logic bench case of a target between bands 1 and 2 at slow, 102.5 MHz, which raised cal_fail before the fix.

Review of the landed design
---------------------------

After the logic, the model, the drawn front end, the flow and the faults had landed, the landed circuits, logic and model were read again by reviewers who had no part in them, each hunting one kind of fault. The cases below are those that the lean logic and the ΣΔ at ck_sd cover. RR-1, RR-2, RR-4, RR-3's amplitude loop and the div bench's and the DCO's parts of RR-5, and PR-1, PR-2 and PR-5 of the review of the changes for temperature and the ΣΔ clock, wait for the parts that they name and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR-6
     - After lock, a 5 LSB DCO step, a reference step of +0.07 % or a 100 ps phase hit dropped lock for good, and the 4096-cycle timeout raised cal_fail 41.3 µs later.
     - high
     - The timeout runs only until the first lock after enable or a restarted search. A run holds β = 1 LSB and α = 1/8 LSB while the loop still slews, then steps down the ladder. A run of 200 there, or two windows in tracking without lock, acquire again in the same band. A rail restarts the search. cal_fail never rises from tracking.
     - Logic bench cases of DCO steps of 5, 30 and 100 LSB of both signs, reference steps of +0.07 % and -1 %, and a 100 ps reference phase step after lock, each with cal_fail checked low in every cycle (doc/failures/rtl-lock-loss-cal-fail.md).
   * - RR-7
     - The product of the trim count and the band step, the edge counter's decode and sums, forced_code after the falling-edge sample and the lock detector's 26-bit movement missed setup at the slow view.
     - high
     - The band step is summed over the trim count, the Gray decode is registered and one edge counter is left, both signs of every forced code are formed a cycle ahead, runs are counted on a rising-edge copy of early and the movement is registered. early still only selects between two codes formed ahead.
     - setup_slack and hold_slack rows (flow bench), and the control bench case that a decision reaches the banks at the next edge and not before.
   * - RR-8
     - Kogge-Stone adders of full-adder cells, 26-bit levels, six gain adders and a multiplier made 7,600 cells and 43 CPU-minutes of detailed routing.
     - medium
     - One edge counter, gains of α and β alone, one integrator sum on the decision of the cycle before, both codes formed from the integrator in 10 fraction bits, the ladder compared by a prefix mask, and the stock flow variables of the sky130hd designs (doc/flow.md).
     - make synth-check, which fails above 3,500 generic cells (3,493 on the lean logic), and the flow bench's CPU time, 22.6 CPU-minutes in the release run of b6a5401, still over its 20-minute share and on the pending list under ci_cpu_time.
   * - RR-9
     - The reset test checked 5 of 200 cycles, never read the CODE and STATUS words and never left the search.
     - medium
     - Every output bit is checked in every cycle, every register word is read with en low and in tracking, and the loop is closed around the plant into tracking.
     - logic_reset row (reset test), and the logic bench case of a window whose fb count is off by 3, where lock must not rise.
   * - RR-10
     - The logic's power had no row, while OpenSTA's estimate was 11.0 mW against the plan's 5 mW.
     - medium
     - The flow bench prints logic_power_mw from simulated activity of the routed netlist around the plant, the worst of four references across one fine LSB, and a project row holds it to 5 mW.
     - logic_power row (flow bench), 5.10 mW in the release run of b6a5401, on the pending list.
   * - PR-3
     - A run that re-entered acquisition at β = 32 LSB would ring at 111 to 182 ps pp for about 500 cycles after a phase hit.
     - serious
     - A run returns to β = 1 LSB, and acquisition follows only after a run of 200 or two windows in tracking without lock.
     - Logic bench case of a 100 ps reference phase step, which relocks through the return gear with no acquisition and a largest error of 100.2 ps.
   * - RR-5 (detector part)
     - The bbpd bench drove d and db from 30 ps sources through 300 Ω, so it found the decision point near -1 ps while the loop saw -7.39, -23.04 and +2.16 ps at tt, slow and fast.
     - medium
     - The bbpd bench and the model bench's detector ramps drive d and db through the divider's own output drivers (tspc_div16_driver) with the loop's loads, from inputs shaped like the divider's second coupled pair, and the ramps' first stage reaches ±40 ps.
     - bbpd bench, now within 0.7, 4.5 and 1.5 ps of the loop's point at tt, slow and fast. The point it finds, +7.7 and +27.6 ps at tt and slow, misses detector_sign, which stays on the pending list for the detector's mend (doc/failures/bbpd-divider-drivers.md).
   * - RR-11
     - The loop bench's model took its oscillator table from the held transistor run and its decision point from the settling run, so the agreement rows compared the transistors with themselves.
     - high
     - The model takes its fine gain from the loop bench's short DCO runs (three fine codes) and its decision point from a detector search through copies of the divider's drivers, and the largest cycle-by-cycle difference is printed.
     - settle_error_pct and bw_error_pct rows (loop bench) with model_cycle_difference_ps beside them. The tracking bandwidth is checked against the transistors only through the model.
   * - RR-12
     - Bandwidth and peaking were read from one fitted gain in a linear loop, whose shape fixed the peaking.
     - medium
     - Both are read from the tones themselves, averaged over four seeds, with each tone's scatter printed, and no fitted curve sets either.
     - bandwidth and peaking rows (model bench), and the known-answer test of a second-order response with noise (tests/test_model.py).
   * - RR-13
     - Limit cycle and bandwidth were taken at three fractions of the fine level, and near a whole code they reached 2.57 to 2.68 ps pp and 0.87 MHz.
     - high
     - The ΣΔ runs at ck_sd (PR-4), the figures are the worst over a sweep of the level's fraction that includes levels within 0.005 LSB of a whole code at every reference, and the tracking trim target is raised from 200 to 232 so that the spread sits about 1.7 MHz.
     - dj_pp, bandwidth and peaking rows at their worst fraction, printed with it (model bench).
   * - RR-14
     - The ΣΔ's rounding held about 80 % of the variance in both the model and the budget, so the jitter agreement could not see device noise.
     - medium
     - rj_agree_pct is also formed in a plant mode with an ideal fine DAC, and the budget carries both stages of the ΣΔ.
     - noise_agreement row (model bench), the worse of the two modes.
   * - RR-15
     - The divider's jitter was an assumed kT/C, every reference used the 3.2 GHz point's ISF and gain, the plant applied a code at once, and the noise note's tables came from constants.
     - medium
     - The divider's and the detector's noise come from their own .noise runs, each reference uses its own band and code, the plant lags a code change by the tank's measured settling, and the noise note and the phase-noise plot are written from the model bench's output by benches/plot_noise.py.
     - model bench (blocks.json and model_figures.json of each run), tests/test_noise.py.
   * - PR-4
     - A whole-fraction ΣΔ at 400 MHz cannot close timing at the slow view, and a toggle handshake would move the code 5 to 11 ns after ref.
     - serious
     - Two stages: on ref, both next levels rounded to quarter LSB with the residue carried; on ck_sd, a two-bit accumulator whose registered carry chooses between the code and the code plus one, decoded in the ref domain. Only the toggle latest and the entry's decision cross.
     - setup_slack and hold_slack rows on both clocks (flow bench), the control bench's delay test over ck_sd's phase and period (a listed miss at 14.0 ns against the plan's 13.5), and the unit bench's mean level tests.
   * - Override release
     - An override released in tracking 40 LSB off left the loop unlocked in TRACK, cal_fail low.
     - serious
     - A release acquires again from its code; the timeout restarts.
     - Logic bench releases at three corners and in each start-up state.
   * - RR-3 (duty part)
     - At ss, 1.71 V, -40 °C with 0.44 Vpp the duty fell to 44.30 % under mismatch.
     - medium
     - The third stage trips on the second stage's bias point; output stage re-balanced.
     - Row duty_cold_mismatch, 20 samples (obuf bench).

Changes to the plan
-------------------

The output buffer is self-biased, so the bias block drives three currents (ib_rx, ib_dco and ib_div) and the plan's ib_obuf is not built. The register block has a reset of its own, so a preset survives en low. Neither change moves a row or a budget.

The logic differs from the plan as follows, each reviewed in the cases LR-1 to LR-10:

- Each acquisition opens with 64 cycles of a pull-in gear (β = 60 LSB, α = 4 LSB), and the band search runs at fine code 72.
- The walk after acquisition acts on the mean bank code of the last 128 cycles or on a count more than 2 edges from 128. In tracking the band walks within 32 LSB of a rail, with the integrator shifted by the band step estimated from the trim.
- The trim ends with phase steps that bring the phase back onto the lock point.
- The ladder sets α = β/64 at every step. In tracking, 32 equal decisions enter the return gear and the ladder instead of restarting the search.
- The tracking gear is β·LSB time = 0.06 ps (TRIM = 200) in place of 0.05 ps, for the bandwidth at 102.5 MHz (LR-10).
- The fine DCO bank is built of 15 thermometer units of 16 devices and binary units of 8, 4, 2 and 1, so the logic drives fine_t[14:0] and fine_b[3:0].
