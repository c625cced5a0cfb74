# Loop model

The loop model is rioma_ctrl, unchanged, closed through a real-number plant in SystemVerilog. model/rioma_plant.sv holds the board reference and receiver, the detector, the DCO on a fitted frequency table and the divider. model/rioma_model.sv instantiates rioma_ctrl and the plant and runs one scenario a run, chosen by plusargs. benches/model.py measures the blocks at a corner, runs the model at three reference frequencies and prints the specification's model figures. The bench builds the model with Verilator, and the logic and loop benches run the same sources in Icarus. Every figure in this note comes from the model.

## Plant

The plant is event driven with a 1 fs time step, and it keeps every edge at its exact real time. One process runs the reference and the detector, and another runs the DCO and the divider's output.

- The board edges come every 1/f_ref. Each edge at the detector is the board edge plus the phase modulation, the accumulated reference steps, the receiver delay and a white receiver jitter. ref runs only while bias_en is high, and it starts one period after bias_en rises.
- The DCO is a phase accumulator in DCO cycles. After a code change its frequency approaches the new code's frequency as a first-order lag with the time constant tank_settle_s (0 makes the change instant). The phase gained over a span has a closed form, and the time of the next boundary is found by Newton's method. The DCO's noise is placed as one random timing step at the start of each divided cycle. Its white FM part has an rms of dco_cycle_jitter_s over a reference period. Its flicker FM part is the sum of six first-order processes with corners a decade apart from 1 kHz, which follows 1/f within 0.5 dB and meets the white level at dco_flicker_corner_hz.
- ck_sd, the sigma-delta's clock, turns every 4 DCO cycles, clock_delay_s after the DCO edge, so the plant wakes every 4 DCO cycles.
- fb falls 16 DCO cycles after it rises and rises again at 32, each edge a divider delay later. The rise also takes a white divider jitter. fb therefore counts exactly 32 DCO cycles, and a wrong band shows up in rioma_ctrl's counters.
- The detector decides detector_delay_s after each ref edge. It pairs the ref edge with the fb rise nearest in time, which is predicted from the DCO's state when it has not happened yet, and sets early when the error plus the offset and a white noise is negative. Its latch keeps the last decision until that sum is half the hysteresis past zero on the other side. Inside the aperture the decision is a coin toss.

Every random source has its own stream seeded from `seed`, and a source at zero draws nothing. Two runs with the same sources on and the same seed therefore draw the same numbers, which the transfer measurement relies on. The draws come from $dist_normal and, for the coin inside the aperture, $dist_uniform. The standard fixes both algorithms, so a run in Icarus and the same run in Verilator give the same output, draw for draw.

### Settings and observations

They are reached hierarchically from a testbench (plant.NAME).

| name | kind | default | meaning |
|---|---|---|---|
| load_table(path, slot) | task | | reads a band,fine,f_hz CSV into slot 0 or 1, $fatal on a missing, short or garbled file |
| table_blend | real | 0 | frequency is (1 - blend) slot 0 + blend slot 1 at the same code |
| f_ref_hz | real | 100e6 | reference frequency, from the next ref edge |
| ref_pm_amplitude_s, ref_pm_frequency_hz | real | 0 | sinusoidal phase modulation of the board reference |
| step_reference(seconds) | task | | reference phase step, positive delays ref |
| receiver_delay_s, receiver_jitter_s | real | 0 | receiver delay and rms jitter a ref edge |
| detector_offset_s, detector_noise_s | real | 0 | decision offset and rms noise |
| detector_aperture_s | real | 0 | full width of the window of random decisions |
| detector_hysteresis_s | real | 0 | full width of the window that keeps the last decision |
| detector_delay_s | real | 300e-12 | ref edge to early, must stay below half a reference period |
| divider_delay_s, divider_jitter_s | real | 0 | DCO edge to fb, and rms jitter of an fb rise |
| dco_cycle_jitter_s | real | 0 | rms jitter of the free-running DCO over one reference period (white FM) |
| dco_flicker_corner_hz | real | 0 | offset at which the flicker FM equals the white FM |
| clock_delay_s | real | 150e-12 | DCO edge to ck_sd edge |
| dco_step_ratio | real | 0 | relative DCO offset at every band and code, positive is faster |
| tank_settle_s | real | 0 | time constant of the frequency's approach to a new code's frequency |
| ideal_dac, ideal_level | bit, real | 0, 0 | while ideal_dac is set the frequency is interpolated between the codes around ideal_level (LSB) and the bank pins are ignored |
| seed | int | 1 | seed of every stream |
| place_feedback(rise_s) | task | | moves the DCO so that the next fb rise is at rise_s |
| phase_error_s | real, read | | t_fb - t_ref of the latest decision, negative when fb leads |
| paired_fb_rise_s, paired_dco_edge_s | real, read | | the fb rise of that decision and the DCO edge behind it |
| ref_rise_s, ref_ideal_s, next_ref_s | real, read | | latest ref edge, its board edge without modulation, the next ref edge |
| dco_frequency_hz, fine_code | read | | present frequency and fine code |
| ref_cycles, code_unknowns | int, read | | ref edges since time 0, code changes with an X or Z pin |

The code is 16 times the number of fine_t units that are on plus fine_b, so a bank word that is not a thermometer still gives the frequency that the hardware would.

### Table fit

Capacitance adds, so 1/f² moves by the same amount for a given fine step in every band. A band with one code takes its curve from the nearest band with three or more codes (two if no band has three), shifted in 1/f² onto its own point. A band with two or more codes bends that curve through its own points with a piecewise-linear offset, extended by the end segments. The dco bench's table (two codes a band, five in bands 0, 7 and 15) and the model bench's short table (mid-code in every band, three codes in bands 0, 7 and 15) both fit this way. benches/model.py makes the same fit in Python for the operating point and the fine gain.

## Scenarios

`make model-build` writes build/model/rioma_model.vvp for Icarus. The model bench builds its own Verilator binary (see Verilator build below), which takes the same plusargs. A run needs +mode and +table, and every value below is a plusarg.

| plusarg | default | meaning |
|---|---|---|
| mode | | step, track, transfer or lock |
| table | | table file for slot 0 |
| band, level, beta, alpha | none, 128, 0.04, beta/256 | preset start (band in 0 to 15, the others in LSB) |
| phase_ps | 0 | fb - ref at the first decision of a preset start |
| step_ps | 0 | reference step after the first cycle of a step run |
| cycles | 10 | cycles printed or recorded |
| settle_cycles | 2000 | cycles before a tracking or transfer record |
| tones_hz, tone_ps, tone_cycles, tone_settle_cycles | none, 0.25, 4000, 300 | transfer tones, amplitude and cycles a tone |
| lock_limit_cycles | 8192 | cycles a cold start may take to lock |
| trim_offset_lsb | 0 | moves the integrator by this much a cycle after the re-acquisition takes the held code |
| f_ref_hz, seed | 100e6, 1 | reference frequency and seed |
| receiver_delay_ps, receiver_jitter_ps, detector_offset_ps, detector_noise_ps, detector_aperture_ps, detector_hysteresis_ps, divider_delay_ps, divider_jitter_ps, dco_jitter_ps | 0 | plant settings in ps |
| dco_flicker_corner_hz | 0 | plant setting in Hz |
| clock_delay_ps, tank_settle_ps | 150, 0 | plant settings in ps |
| dco_ratio | 0 | the plant's dco_step_ratio |
| ideal_dac | off | drives the DCO from the exact level that the loop asks for (see Ideal DAC) |
| dump | none | CSV of the recorded cycles |
| quiet | off | switches every random source off once a tracking run has locked |
| trace | off | prints state, band, code, error and β at every cycle of a cold start |

A preset start writes the preset registers on a clock of the model's own, raises en and places fb so that the error at the first decision has the requested value. The first decision is the second ref edge after en, and the codes start to move at the third. Without +band the run is a cold start from en.

- **step** prints `cycle N error_ps E early D code C` for N from 0, then `DONE`. The error and early belong to the decision at ref edge N, and the code is the one that rioma_ctrl put on the banks at that edge. The step is applied right after the decision of cycle 0, so it first shows at cycle 1. The loop bench runs it as `vvp -n build/model/rioma_model.vvp +mode=step +table=FILE +band=B +level=L +beta=Bt +alpha=A +phase_ps=E +step_ps=20 +cycles=N +f_ref_hz=F +detector_offset_ps=X +divider_delay_ps=D`, once for 20 cycles from the planned start, which sets how many transistor cycles it runs (ten, or more where the predicted recovery is slower), and once from the transistors' own first error for those cycles.
- **track** settles, records the phase error and the output phase (DCO edge minus board edge) and prints their mean, rms and peak to peak, the mean integrator level over the record (level_mean) and the gains in force.
- A tracking or transfer run fails when any recorded cycle is out of lock (out of the preset state for a preset start).
- **transfer** settles, then applies each tone in turn and records the output phase.
- **lock** raises en with no preset and prints the time to rioma_ctrl's lock flag as lock_us.

### Ideal DAC

With +ideal_dac the model hands the plant the exact level that the loop asks for, the integrator plus or minus β before either sigma-delta stage rounds it. The model is a testbench, so it reads the level from inside rioma_ctrl (controller.integral, controller.beta, sigma_delta.latest and dither.selected) and follows the logic's own pipeline. Both levels are formed from the integrator before ref's rising edge, the decision picks one into the entry that latest points away from on the falling edge, and the level of the entry that the ck_sd stage selects reaches the plant at the next rising edge of ck_sd, where the banks would take the rounded code. The plant interpolates the frequency linearly between the two codes around the level, which is the mean frequency of a dither between them. The mode starts two reference cycles after lock (after the preset start in preset mode), once both entries hold levels of the running loop.

### Assertions

A run ends with `$fatal` when any of these fails, after it prints the counts.

- Lock implies a phase error within ±20 ps at every decision.
- After reset release the band, fine_t and fine_b carry no X or Z, and fine_t is a thermometer word.
- β never rises once it has fallen below the acquisition gear, until en falls or the sequencer returns to settling, the band search or acquisition. The drop from tracking into the return gear (β = 1 LSB) after a long run of equal decisions starts a new descent and is allowed.

## Model bench

At its corner the bench runs:

1. A DCO sweep on the dco bench's deck, loads and step (benches/dco.py), with every band at mid-code and codes 0 and 255 in bands 0, 7 and 15, 22 settings in all. The rows are written to model_table.csv, which the plant fits, and the fine gain is taken at the code nearest 3.2 GHz. Every setting is used (see DCO table below).
2. The tank's settling from the same sweep (see Tank settling below), which sets the plant's tank_settle_s in every run.
3. The block figures of benches/noise.py at that band and code (DCO jitter and flicker, receiver jitter, detector offset, noise, aperture and hysteresis, divider delay and jitter), saved as blocks.json.
4. The model at f_ref of 97.5, 100 and 102.5 MHz, each run with every noise source at its level unless it says otherwise:
   - lock_us, the time from en to rioma_ctrl's lock flag, the longer of two cold starts: a plain one, and one whose integrator is moved 3 LSB after the trim, as if the trim had restored a code that far off;
   - a cold-start tracking run of 32 768 cycles with every random source switched off after lock, which gives the operating point (band, trimmed β and α, level) and rj_sv_noiseless_ps;
   - the limit-cycle sweep, noiseless tracking runs of 8192 cycles with the level at 16 fractions above the whole code nearest the operating point (0.002, 0.005, 0.02, 0.06, 0.12, 0.125, 0.13, 0.25, 0.375, 0.38, 0.5, 0.625, 0.75, 0.87, 0.875 and 0.995 LSB), whose peak-to-peak phase error is dj_pp_ps;
   - the transfer at the fractions 0.002, 0.125, 0.5 and 0.995, from four seeds (1 to 4), each a pair of runs with the same seed, one with 13 tones of 0.25 ps from 0.1 to 3.5 MHz (4000 cycles each) and one without;
   - two tracking runs of 32 768 cycles at the operating point's own fraction, one with the banks and one with the ideal DAC, whose phase error rms is sigma_ps and whose output phases give rj_sv_ps and rj_sv_ideal_ps (a Hann periodogram integrated from 10 kHz to 50 MHz, or to f_ref/2 where that is lower).
5. The noise budget (model/noise_budget.py) with the tracking gear in force, the fine LSB time and the σ that the detector sees (the timing error's rms and the detector's own noise). rj_ps is its device noise alone.

The figures are printed as follows.

| figure | meaning |
|---|---|
| lock_us | the longest of the six cold starts |
| bw_mhz | the -3 dB point farthest outside, or nearest an edge of, 1 to 3 MHz over references and fractions, with bw_min_mhz and bw_max_mhz beside it |
| peaking_db | the largest peak over references and fractions |
| dj_pp_ps | the largest noiseless peak to peak over references and fractions |
| rj_ps | device noise from the budget, the random-jitter row |
| rj_agree_pct | the worse of rj_agree_rounded_pct, 100 abs(rj_sv - rj_with_quantization) / rj_with_quantization, and rj_agree_ideal_pct, the same for rj_sv_ideal against the budget's device noise and decision term |
| sigma_ps | the largest phase error rms at the operating points |
| tank_settle_ps | the tank's time constant at the corner |

The bench logs the fraction at which each worst lies, every fraction's limit cycle and bandwidth, and each tone's mean and standard deviation over the seeds. model_figures.json in the run folder keeps every reference's cases and tones, and the bench exits non-zero when a simulation or a measurement fails. The model runs go two at a time.

### Fractions

The fine level's fraction is set with the plant's dco_step_ratio. For a fraction φ above code c of the operating band, the ratio is 32 f_ref / ((1 - φ) f(c) + φ f(c + 1)) - 1 on the fitted table, so that the loop's level settles at c + φ. The sweeps start in preset mode from the band, β and α that the logic's own cold start chose and trimmed, with the level at c + φ, because a cold start with the offset may choose the neighbouring band where two bands reach the target (at slow and 102.5 MHz it chose band 1 or band 2 with offsets of under 1 LSB). Each run's mean level must land within 0.01 LSB of its fraction, or the bench fails.

Near a whole code and near each eighth the two stages' pattern is longest, because the first stage rounds to eighths at the reference rate and the ck_sd stage dithers each eighth over 8 ck_sd cycles, so the sweep holds fractions at and beside 0, 1/8, 3/8 and 7/8.

### Transfer

The lock-in of the difference between the runs with and without tones gives |H| at each tone and seed. bw_mhz and peaking_db come from the mean over the seeds in dB: the -3 dB point is interpolated between the two tones around it (dB against log frequency), and the peak is the largest tone. No fitted shape sets either figure. The peak of the loop lies at 0.15 to 0.3 MHz, where the integral path (α = β/256) lifts |H|, so the low tones are spaced closely there. A seed's tone scatters by 0.1 to 0.8 dB, so the peak, the largest of five noisy means near the top, reads about 0.1 to 0.3 dB above the loop's own. The linearised loop's detector gain is still fitted to the mean tones and logged beside 0.8/σ, and sets no figure.

### Tank settling

After a fine step the frequency does not follow a single exponential. Steps up in frequency overshoot and ring for about 1.5 ns, and steps down approach from above. The loop feels the phase that the settling loses, so the bench takes, for each of the six fine steps of its sweep (codes 0, 128 and 255 in bands 0, 7 and 15), the time constant of the first-order lag that loses the same phase. The phase at the step comes from a line through the rising crossings of the window before it, the phase at the end of the step's own window from a line through that window's crossings, and tau = (f_new Δt - cycles) / (f_new - f_old). tank_settle_s is the median over the six steps. A step that gains phase, a median that is not positive or a value as long as the wait fails the bench. The sweep's steps are 127 or 128 LSB through the deck's 1 kΩ code sources, while the loop moves one LSB at a time, so the figure includes the code pins' own delay and assumes that the settling scales with the step.

### Verilator build

The bench builds the model in its run folder (verilator/rioma_model) from rtl/*.sv, model/rioma_plant.sv and model/rioma_model.sv, with no cache, so a patched source always reaches the runs:

```
verilator --binary --timing --timescale 1fs/1fs --build-jobs 1 -Wno-WIDTHEXPAND -Wno-ZERODLY \
  -MAKEFLAGS VM_PARALLEL_BUILDS=0 --top-module rioma_model -o rioma_model SOURCES
```

The RTL has no timescale and takes 1 fs from the command line. The two warnings left out are the width extensions in rioma_lock_detect's comparisons and the plant's delays, which are computed at run time. A failed build, a missing tool or a missing binary fails the bench. Verilator's own lines (they begin with "- ") are left out of a run's output, and its `%Fatal` fails the run like Icarus's `FATAL`.

- One C++ file (VM_PARALLEL_BUILDS=0) took 34 s of CPU to build against 46 s for the split build.
- Verilator's default optimisation is kept. With the model's code at -O0 the build took 27 s, but a tracking run of 34 768 cycles took 2.9 s instead of 0.7 s, and with the run-time library at -O0 as well it took 4.3 s. The bench runs about 20 times that many cycles.

Five constructs were changed so that both simulators run the sources alike.

| construct | before | now | reason |
|---|---|---|---|
| DCO sleep | `disable oscillator.sleeping` from replan | a fork of the wake time and the wake_up event, and a flag that drops a wake made stale by a replan | Verilator disables a named block only from inside it |
| reseed | `always @(seed) reseed()` | an initial process that reseeds and then waits on seed | Verilator ran the always block as combinational logic, so every draw repeated the first |
| register reset | reg_reset_n from X to 0 at time 0 | reg_reset_n to 1, then to 0 after #0 | Verilator starts every signal at 0, so the registers saw no reset and the trim scale stayed 0 |
| table row | one $sscanf with a trailing %s, 3 fields | a scan of three numbers, and a scan with a trailing %s that must not find it | Verilator's $sscanf gives -1 when the line ends before the %s |
| aperture coin | bit 16 of $random | $dist_uniform(0, 1) | the standard leaves $random's algorithm to the simulator |

The first four leave Icarus's output unchanged: step, lock and noisy tracking runs without an aperture gave the same bytes as before, and loop_tb gave the same 131 passes and one listed miss. The coin changes every run with an aperture, which includes every noisy run of the bench. With it, a noisy tracking run in Icarus and in Verilator gives the same dump, which tests/test_model.py checks.

### DCO table

We ran the model in Verilator on the tt table of the bench's run, and on short tables fitted from the dco bench's slow and fast tables, each with the tt run's block figures, with all 22 settings and again without codes 0 and 255 of band 0 or of band 15. Every setting is used, so none was dropped.

- Every band needs its mid-code, because the fit and the plant refuse a table with a band that has no code. The cold start's band search and walks reach bands by count, and the crossed band bits of the planted fault send them to bands out of order.
- Band 7's three codes give the fine curve of bands 4 to 11, where the loop tracks at tt (bands 5, 7 and 9).
- Band 0's end codes give the curves of bands 0 to 3, where the loop tracks at slow. Without them lock_us at 102.5 MHz moved from 15.16 to 12.49 µs and the tracking band from 2 to 1 on the slow table.
- Band 15's end codes give the curves of bands 12 to 15, which the cold start passes through at 97.5 MHz. Without them the noiseless lock at tt moved from 12.975 to 12.934 µs and bw_mhz at 97.5 MHz from 1.347 to 1.398 MHz.

### Run time

The noise characterisation's runs now keep only the vectors they write: the DCO operating-point run (pre_run) saves the tank alone instead of every node of the divider, and the detector's timing and ramp runs save the nodes that they write. The solution is unchanged, and blocks.json of the run after the change equals the one before, apart from its CPU time.

With the model in Verilator the bench took 10.9 CPU-minutes at tt (Results, Verilator against Icarus), against a target of 7. The DCO sweep and the noise characterisation now take nine tenths of that. The sweep's settling and window are those of benches/dco.py, which the bench takes unchanged, and every one of its 22 settings is used. The noise characterisation's remaining time is in the kick run (about 120 s at 200 steps a cycle) and in the receiver and detector transients, each of which settles the receiver for 150 ns from its operating point. The model's own runs take 16 s for the 21 runs of a corner, so a sweep over seeds or fine-level fractions costs about 5 s a reference and seed.

## Results

The figures of the logic as it stands, with a two-bit fraction in the first stage, the carry registered on ck_sd, the block inputs from the detector's and the divider's own runs and TRIM_SCALE = 280, are those of the CI run of commit 97211d8 in the README (Loop model). At 280 that run gave 1.21 to 2.58 MHz over every corner, reference and fraction, peaking up to 0.77 dB and a limit cycle of 1.19 to 1.73 ps pp. The sections below record the runs that set the bench up, on the three-bit fraction of commit 69d541a.

Every figure here comes from the model, with the DCO table, the tank's settling and the block figures that the model bench measured at the same corner (schematic blocks with the extracted front end). Runs: `signoff sim signoff/rioma.toml model --corner CORNER` of commit 69d541a, one corner at a time, with the sigma-delta's second stage at ck_sd and TRIM_SCALE = 232. Random jitter figures are estimates from device noise. The model's own jitter also holds the loop's quantization, and the noiseless peak to peak is a deterministic limit cycle, not random jitter.

| figure | tt | slow | fast |
|---|---|---|---|
| lock_us | 12.96 | 13.03 | 12.76 |
| bw_mhz, least and most over references and fractions | 1.841, 2.004 | 1.144, 1.315 | 2.205, 2.467 |
| fraction and reference of bw_mhz, the row's figure | 0.9957, 97.5 MHz (1.841) | 0.0027, 97.5 MHz (1.144) | 0.1257, 97.5 MHz (2.467) |
| peaking_db | 0.597 | 0.857 | 0.572 |
| fraction and reference of the largest peak | 0.9957, 102.5 MHz | 0.0026, 100 MHz | 0.9957, 102.5 MHz |
| dj_pp_ps, noiseless | 0.602 | 0.518 | 0.691 |
| fraction and reference of the largest limit cycle | 0.7504, 102.5 MHz | 0.0204, 97.5 MHz | 0.7504, 102.5 MHz |
| rj_ps (budget, device noise) | 0.130 | 0.172 | 0.107 |
| rj_sv_ps against rj_with_quantization_ps | 0.189, 0.386 | 0.226, 0.342 | 0.181, 0.434 |
| rj_agree_rounded_pct | 51.5 | 33.8 | 58.8 |
| rj_sv_ideal_ps against the budget's device noise and decisions | 0.173, 0.162 | 0.215, 0.209 | 0.157, 0.138 |
| rj_agree_ideal_pct | 6.2 | 2.7 | 15.1 |
| rj_agree_pct, the row (limit 20) | 51.5 | 33.8 | 58.8 |
| sigma_ps | 0.314 | 0.414 | 0.270 |
| tank_settle_ps | 169 | 137 | 228 |
| β in tracking (LSB), over the references | 0.058 to 0.062 | 0.075 to 0.085 | 0.049 to 0.053 |
| bench CPU minutes (model runs alone) | 11.6 (6.3) | 10.7 (5.9) | 12.9 (6.3) |

- The limit cycle is 0.25 to 0.69 ps pp over every fraction, reference and corner, under the 0.8 ps design target at its worst fraction. With the first stage at the reference rate it reached 1.9 to 2.7 ps near a whole code. The worst now lies at no particular fraction, because the proportional path's own limit cycle (about 0.23 ps with the ideal DAC at tt) sets most of it.
- The bandwidth moves by under 12 % over the fraction at any one reference, inside the tones' scatter, because the sigma-delta's pattern no longer sets the detector's gain. The spread over corners comes from σ (0.31 ps at tt, 0.41 ps at slow) and the LSB time.
- The peak is the largest seed mean of the tones at 0.1 to 0.5 MHz. A single seed's tone scatters by up to 0.96 dB at slow, so the figure reads above the linearised loop's 0.3 to 0.4 dB. It stays under the specification's 1 dB, but not under the plan's 0.5 dB.
- With the ideal DAC the model agrees with the budget within 2 to 6 % at tt and slow and 14 to 15 % at fast, so the device noise and the decisions' quantization are modelled alike in both. The rounded agreement misses its 20 % because the budget's sigma-delta term is still that of one stage at the reference rate (the LSB time over √12, 0.25 to 0.35 ps), while the two-stage modulator leaves about a quarter of it: the first stage's residue of an eighth of an LSB and one LSB for a ck_sd cycle, √((1/8)² + (f_ref/f_sd)²) = 0.28 of the old term. With that term the budget would give about 0.19 ps at tt, against the model's 0.189 ps.

### Tracking gear

The trim sets β · LSB time to TRIM_SCALE × 10 ns / (2^18 · 128) at 100 MHz. The spread over corners, references, fractions and seeds was measured first with TRIM_SCALE = 200 and then set so that its middle lies near 1.7 MHz. With 232 the bandwidth spans 1.14 to 2.47 MHz, whose geometric middle is 1.68 MHz and arithmetic middle 1.81 MHz, with 14 % to the 1 MHz floor and 18 % to the 3 MHz ceiling.

| TRIM_SCALE | tt | slow | fast |
|---|---|---|---|
| 200 | 1.59 to 1.63 MHz (100 MHz), 0.40 to 0.48 dB | 0.97 to 1.14 MHz, 0.55 to 0.77 dB | 1.91 to 1.97 MHz (97.5 MHz), 0.31 to 0.53 dB |
| 232 | 1.84 to 2.00 MHz, up to 0.60 dB | 1.14 to 1.32 MHz, up to 0.86 dB | 2.21 to 2.47 MHz, up to 0.57 dB |

The TRIM_SCALE = 200 figures come from the bench's working copy before commit 69d541a, on the tt and slow runs' own tables and block figures: at tt from the 100 MHz reference alone, at slow from 97.5 and 100 MHz (its 102.5 MHz runs stopped on the band change of failure note "Fraction sweep left its band at slow", and ran again on the preset sweep with 1.07 to 1.14 MHz), and at fast from the 97.5 MHz reference's tone dumps, which that run wrote before it stopped on a fault in the bench's log line. The same bench at commit 11c65ed, with one seed, a fitted shape and no fraction sweep, gave bw_mhz = 1.583 and peaking_db = 0.322 at tt, with dj_pp_ps = 0.539 and rj_agree_pct = 52.5.

### Results with the sigma-delta at the reference rate

Runs of commit 58b7019, before the sigma-delta's second stage moved to ck_sd.

| f_ref (MHz) at tt | 97.5 | 100 | 102.5 |
|---|---|---|---|
| band, level in tracking | 10, 113.85 | 8, 78.72 | 5, 161.98 |
| β (LSB) | 0.0565 | 0.0542 | 0.0504 |
| lock_us, the longer of the two cold starts | 13.02 | 12.64 | 12.22 |
| sigma_ps | 0.417 | 0.416 | 0.474 |
| dj_pp_ps (noise off after lock) | 1.107 | 1.132 | 2.059 |
| bw_mhz, peaking_db (fitted loop) | 1.396, 0.348 | 1.414, 0.353 | 1.085, 0.444 |
| detector gain, fitted against 0.8/σ (a ps) | 1.25 against 1.91 | 1.26 against 1.92 | 0.95 against 1.68 |
| rj_ps (budget, device noise) | 0.117 | 0.116 | 0.113 |
| budget's ΣΔ and decision terms | 0.315, 0.095 | 0.323, 0.094 | 0.345, 0.098 |
| rj_with_quantization_ps | 0.349 | 0.356 | 0.376 |
| rj_sv_ps (model) | 0.334 | 0.330 | 0.401 |
| rj_sv_noiseless_ps | 0.296 | 0.289 | 0.505 |
| rj_agree_pct | 4.3 | 7.4 | 6.6 |

The worst figures at each corner:

| figure | tt | slow | fast |
|---|---|---|---|
| lock_us | 13.02 | 15.27 | 12.75 |
| bw_mhz, least and most | 1.085, 1.414 | 1.022, 1.127 | 1.507, 2.290 |
| peaking_db | 0.444 | 0.462 | 0.338 |
| rj_ps | 0.117 | 0.161 | 0.089 |
| rj_with_quantization_ps | 0.376 | 0.333 | 0.423 |
| rj_sv_ps | 0.401 | 0.316 | 0.408 |
| rj_agree_pct, limit 20 | 7.4 | 9.3 | 6.7 |
| dj_pp_ps | 2.059 | 1.150 | 1.984 |
| sigma_ps | 0.474 | 0.468 | 0.455 |
| bench CPU minutes | 12.6 | 11.7 | 15.6 |

Runs of commit 82c1e7b, whose output buffer has a low-threshold first stage, gave rj_agree_pct of 7.7 % at tt and 5.6 % at fast. At slow that run did not lock at 102.5 MHz: the band search chose band 1, a walk moved it to band 2, the integrator then settled near code 10, and the walk back raised cal_fail. The sequencer now keeps the band on such a walk back when its code lies inside the fine range (doc/failures/rtl-walk-dead-zone.md), and the model bench at slow then locked at every reference (lock_us = 13.05 µs) with rj_agree_pct = 7.33 %.

- At 102.5 MHz and tt the level sits 0.02 LSB from a whole code. The sigma-delta's long pattern widens the limit cycle to 2.06 ps and lowers the detector's gain, and the bandwidth comes out at 1.085 MHz.
- The fitted detector gain is 34 to 43 % below 0.8/σ at tt, because the phase error is dominated by the bounded sigma-delta pattern rather than by Gaussian jitter.
- Near a whole code the noiseless run's ΣΔ pattern moves power below 5 MHz (0.22 ps from 1 to 5 MHz at 102.5 MHz and tt), while the runs with noise spread it. The budget's white ΣΔ term follows the runs with noise.

### Verilator against Icarus

Runs: `signoff sim signoff/rioma.toml model --corner tt` of commit e603e8b (Icarus) and of commit 38abb20 (Verilator), each as the only bench on the machine, and the same of 38abb20 at slow. Every figure comes from the model, on the DCO table and block figures that the bench measured at the corner (schematic blocks with the extracted front end).

| figure | tt, Icarus | tt, Verilator | slow, Verilator |
|---|---|---|---|
| lock_us | 12.9644 | 12.9644 | 13.0362 |
| bw_mhz | 1.3338 | 1.3471 | 1.0170 |
| bw_min_mhz | 1.3338 | 1.3471 | 1.0170 |
| bw_max_mhz | 1.6478 | 1.5789 | 1.0560 |
| peaking_db | 0.3623 | 0.3595 | 0.4585 |
| rj_ps | 0.1177 | 0.1176 | 0.1638 |
| rj_with_quantization_ps | 0.3772 | 0.3772 | 0.3354 |
| rj_sv_ps | 0.3747 | 0.3770 | 0.3156 |
| rj_sv_noiseless_ps | 0.4396 | 0.4396 | 0.2412 |
| rj_agree_pct | 7.2421 | 7.0427 | 6.1631 |
| dj_pp_ps | 1.9087 | 1.9087 | 0.9736 |
| sigma_ps | 0.4505 | 0.4508 | 0.4717 |

The DCO table, the block figures and every noiseless run are the same at tt, so lock_us, dj_pp_ps and rj_sv_noiseless_ps did not move. The noisy runs moved because the aperture coin draws from another generator. To show that the moves lie within the seed scatter, we ran the tracking and transfer scenarios again in Verilator with seeds 1 to 10 on each run's own table and block figures:

| figure, over seeds 1 to 10 | tt | slow |
|---|---|---|
| bw_mhz (worst over the references) | 1.307 to 1.404 | 0.949 to 1.051 |
| peaking_db | 0.353 to 0.371 | 0.449 to 0.479 |
| sigma_ps | 0.451 to 0.456 | 0.469 to 0.475 |
| rj_sv_ps | 0.374 to 0.381 | 0.312 to 0.321 |

The bandwidth at slow lies near its 1 MHz floor. The bench's seed gives 1.017 MHz, but seeds 4, 6 and 7 give 0.979, 0.997 and 0.949 MHz, so the row passes by the seed and not by a margin.

The bench's CPU time alone, by part:

| part | tt, Icarus | tt, Verilator |
|---|---|---|
| DCO sweep, 22 settings | 295 s | 289 s |
| model build | under 1 s | 34 s |
| noise characterisation | 314 s | 304 s |
| model runs (21) | 326 s | 16 s |
| whole `signoff sim` | 15.1 min | 10.9 min |

The Icarus run's DCO sweep and model runs are taken from its files' times, and every other part from the bench's own log. The times are those of single runs on a shared machine and move by about 10 % from run to run. In the noise characterisation pre_run fell from 29 to 19 s, and the detector's timing, coarse and fine ramps took 28, 47 and 36 s. The kick run (117 to 128 s) and the receiver's deck (30 to 35 s) are unchanged. At slow, with the tt run sharing the machine, the whole run took 12.4 CPU-minutes.

### Noiseless runs on the dco bench's table

These runs use the tt table of the dco bench (tests/cases/dco_table_tt.csv) with every noise source off, a detector offset of 0 and a divider delay of 100 ps. The start is the band and level that the bench picks for each reference frequency, and β · LSB time is 0.05 ps.

| f_ref (MHz) | band | level | β (LSB) | phase error rms (ps) | peak to peak (ps) |
|---|---|---|---|---|---|
| 97.5 | 10 | 114.90 | 0.0451 | 0.319 | 1.153 |
| 100 | 8 | 80.58 | 0.0448 | 0.318 | 1.156 |
| 102.5 | 5 | 162.30 | 0.0436 | 0.327 | 1.221 |

Each is a noiseless track run of 4000 cycles after 2000, so the peak to peak is a deterministic limit cycle and not random jitter. It depends on the fraction of the level, because the sigma-delta's pattern does. We stepped f_ref from 100 MHz up by 0.56 kHz at a time, which moves the level in band 8 by 0.05 LSB, over 20 runs of 8000 cycles. The peak to peak stayed between 1.16 and 1.40 ps except at levels 80.03 and 79.98, within 0.03 LSB of a whole code, where it reached 1.88 ps and the rms rose from 0.32 to 0.46 ps. There the first-order sigma-delta repeats a long pattern, so the phase wanders further between corrections, and the detector's gain falls with the larger rms.

A step run at 100 MHz (band 8, level 80.58, β = 4 LSB, α = 1/16 LSB, fb 60 ps late, ref 20 ps later from cycle 1) gives errors of 60.00, 39.35, 34.27 and 29.16 ps over cycles 0 to 3, and the code falls from 80 to 76 at the first correction.
