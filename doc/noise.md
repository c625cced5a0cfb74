# Phase noise and random jitter

The random jitter of Rioma is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so we take the DCO's impulse sensitivity function (ISF) from charge kicks, the noise currents into the tank from .noise at bias points of one cycle, and combine them as in A. Hajimiri and T. H. Lee, "A general theory of phase noise in electrical oscillators", IEEE Journal of Solid-State Circuits, 1998. The receiver, detector and divider add white jitter at the detector's inputs, each from .noise at its own switching point. A z-domain model of the tracking loop then gives the integrated jitter at the output from 10 kHz to 50 MHz. benches/noise.py makes every block figure at one corner, model/noise_budget.py holds the loop and the integration, and benches/plot_noise.py writes this note's tables and the phase-noise plot from a model bench run.

## Method

DCO impulse sensitivity:

- The tank runs on the dco bench's own deck (coil, cml_div2, tspc_div16, obuf and the serializer clock entry), at the band and fine code under test and at 200 steps a DCO cycle.
- Each reference frequency (97.5, 100 and 102.5 MHz) gets its own pre-run, kick run and noise deck at the band and fine code that the loop locks in there. The 100 MHz point also gives the DCO figures that the loop model reads by default.
- A short run at the dco bench's step gives the frequency, amplitude and common mode. The kick run starts from tank voltages whose difference drives the coil's peak current through its series loss, so the oscillator starts near a zero crossing with its steady amplitude.
- After 10 cycles, a bench current source injects trapezoid pulses of ±0.5 % of the tank's charge swing (q_max = A/(ω²L)) between outp and outn, one a cycle, at 16 phases. Both kicks of a phase are a whole number of cycles apart, so they land on the same phase.
- One least-squares fit of all zero crossings (a line with a slow quadratic drift, an offset for falling crossings and a step at every kick) gives each kick's shift. Half the difference of the +q and -q shifts cancels the shift that the kick's breakpoints give the trapezoidal rule. Phase 0 is the rising zero crossing of outp - outn, and a positive ISF advances the phase.
- A Fourier series up to the fourth harmonic through the 16 samples gives the ISF's mean and rms.

Noise currents into the tank:

- The tank is held at its voltages at 16 phases of the last cycle before the kicks, by voltage sources on outp and outn. A pair of current-controlled sources turns half the difference of their currents (the differential current into the tank) into the .noise output.
- .noise runs at 1 MHz and at the carrier for each bias point, with the Sparse solver. Each device's noise is added into one group: core pairs, tail and its bias (tail devices, mirror, segments and the bias block), coil, varactors (fine bank with its drivers) and switches (coarse bank, its drivers and the code inputs). A point fails unless the groups add up to the total output noise within 2 %.
- The held deck carries the DCO and its coil without the dividers, obuf, the ΣΔ clock's load and the clock entry. Their latches made every held operating point need gmin stepping (about 100 s of .noise at fast), while their own noise into the tank was 28 to 32 dB under the core pairs at tt, slow and fast in runs that held them.

Phase noise by group, with S_φ(f) = w/f² + k/f³ (one-sided):

- White noise near the harmonics is weighted by (Γ - Γ_mean)² at each bias point with the carrier-frequency density, and white noise near DC by Γ_mean² with the 1 MHz density less its flicker part.
- Flicker noise is weighted by Γ_mean² with the cycle's mean flicker density at 1 MHz, falling as 1/f.
- The coil counts only near the carrier, because the held tank shorts it at low frequency.
- The free-running DCO's jitter over 10 ns is sqrt(w·10 ns/2)/f0 for the white part, at every reference. The model scales it to its own reference period.

Divider:

- The divider's delay runs from the tank crossing that clocks cml_div2 to the last rising edge of fb in the 100 MHz point's kick run, traced stage by stage through cml_div2, the input pair, the squaring inverter, the four TSPC stages, the split inverter, both coupled pairs and the fb driver.
- Each stage's own devices are the ones whose channel touches its output, with the stack and tail nodes behind them. A noise deck holds every other node of those devices (gates, the coupled side, the bias) at its voltage in the kick run at the moment the stage's output crosses, and holds the output there too. The held output's current is the current that slews the node (I), and .noise at 1 GHz gives the white noise current of the stage's devices into it (S, one-sided).
- That noise integrates on the node for the time I takes to slew half the node's swing, T = swing/(2·slope), so the stage's crossing moves by sqrt(S·T/2)/I. The divider's jitter at fb is the root sum of squares over the stages. The fbb path's own stages are not added.
- The TSPC stages have no static switching point, because their outputs are dynamic nodes, which is why the edge is held at its transient bias point instead of being bisected to half supply.

Receiver and detector:

- The receiver's jitter comes from the rx bench's own deck at the corner (.noise at the crossing bias point over the output slope).
- The detector's fb and fbb come from two copies of tspc_div16_driver, each loaded with 20 fF of wire and the detector, as in the loop bench. Their inputs are ramps through 1 kΩ whose 10 to 90 % times are those of the second coupled pair's true and complement outputs at fb's rising edge in the kick run, with the complement crossing as far after the true side as it does there.
- The offset comes from lead ramps of fb against ref read at the detector's pins. A coarse ramp at 2 ps steps from -4 to +24 ps brackets the turning points, and it moves by its width, up to ±40 ps, while every decision of a climb or a fall is on one side. A fine ramp at 0.5 ps then resolves the turns, climbing and then falling. Each ramp opens with cycles 8 ps below its lowest lead, and the fall starts after one cycle 8 ps above the highest, because the first decision follows the latch's initial state. early is read at ref's falling edge, where the logic takes it. The offset is the mean of the climbing and falling turning points, and the gap between them is the detector's hysteresis. A noiseless run shows no window of random decisions, so the aperture is given as the 0.5 ps fine step that bounds it, or, where early is still between a quarter and three quarters of the supply at ref's fall in some cycles, as the span of those cycles' leads plus one fine step. Those cycles are left out of the turning points.
- The detector's noise is the own noise of each input buffer stage (data and clock, two inverters each), taken by .noise from 10 kHz to 100 GHz with that stage held at its switching point, over that stage's slope in the fine ramp. The data stages are held through fb's driver. The sense amplifier's own noise is not included.

Loop:

- G(z) = K·t_LSB·(β + α/(1 - z⁻¹))·z⁻²/(1 - z⁻¹) with K = sqrt(2/π)/σ, so that the loop has two cycles of delay (one of sampling, one of phase integration).
- DCO noise reaches the output through 1/(1 + G). The receiver, detector and divider jitter are white at the reference rate, 2σ²/f_ref one-sided, and reach the output through G/(1 + G).
- Past half the reference frequency (the last 1.25 MHz of the band at 97.5 MHz) the sampled loop's transfer is taken as its mirror image.
- β, α, t_LSB and σ at each reference are the model bench's own, with σ the model's timing error and the detector's noise in quadrature.

Quantization of the loop:

- The ΣΔ rounds the fine level to a whole code. Its rounding error e is spread over one LSB (variance 1/12 LSB²), and the phase that the DCO accumulates carries t_LSB·e. We take it as white at the reference rate, 2·t_LSB²/(12·f_ref) one-sided, and it reaches the output through 1/(1 + G) like the DCO's own noise.
- A bang-bang decision is the linear gain K times the detector's input plus a quantization noise. Under Gaussian jitter that noise has a variance of 1 - 2/π in decisions squared and is uncorrelated with the input (Bussgang), which is (π/2 - 1)·σ² referred to the input. It is white at the reference rate and reaches the output through G/(1 + G) like the receiver.
- Neither term is device noise. rj_ps, the estimate of random jitter that the specification's row holds, is device noise alone. The budget gives the two quantization terms apart, and their sum with the device noise (rj_with_quantization_ps) is what the model's time-domain jitter is compared with, because the model's output phase holds all three.

## Checks of the method

| check | result |
|---|---|
| ISF of a lossy LC tank with a cubic negative conductance (tests/test_noise.py) | within 0.03 of cos(x), mean under 0.01, rms within 3 % of 0.707 |
| divider stage jitter of a known noise current, current, slope and swing (tests/test_noise.py) | exact to 1e-12 |
| two kicks a cycle instead of one, benches/noise.py at tt on the same deck, band 7 fine 167 (commits 6346e93 and 077b445) | ISF rms within 0.7 %, ISF mean 0.0034 against 0.0142 and the 1/f³ corner 16 kHz against 231 kHz, so the kicks stay one a cycle |

## Results

The tables below are written by benches/plot_noise.py from blocks.json and model_figures.json in the model bench's run folders, and the DCO rows at each reference from the JSON that benches/noise.py writes. doc/plots/phase_noise_tt.png is drawn by the same script from the tt run at 100 MHz, with the model's own tracking gear, LSB time and σ.

<!-- tables written by benches/plot_noise.py -->

Runs: the model bench (signoff sim signoff/rioma.toml model) at tt on commit a9ab9b8, at fast on 60e7ad4 and at slow on d407736, where it stopped after its block figures, and benches/noise.py at the three references in copies of those run folders, at tt and fast on a9ab9b8 and at slow on 60e7ad4. benches/noise.py is the same at 60e7ad4 and a9ab9b8, and at d407736 it differs only in the coarse ramp's first window, which the slow run moved once. Every figure is from the schematic and is an estimate from device noise.

| DCO group, L(1 MHz) (dBc/Hz) and flicker corner (kHz) | tt | fast | slow |
|---|---|---|---|
| core pairs | -124.6, 0.7 | -126.6, 2.4 | -122.5, 0.1 |
| coil | -127.7, 0.0 | -130.1, 0.0 | -125.7, 0.0 |
| tail and its bias | -138.1, 395.9 | -135.2, 718.8 | -143.0, 68.7 |
| switches | -138.0, 0.0 | -141.9, 0.0 | -136.6, 0.0 |
| varactors | -158.4, 0.0 | -163.0, 0.0 | -153.1, 0.0 |

| corner | f_ref (MHz) | band, code | f0 (GHz) | tank (Vpp diff) | ISF rms, mean | 1/f³ corner (kHz) | DCO jitter over 10 ns (fs) | kick fit residual (fs) |
|---|---|---|---|---|---|---|---|---|
| tt | 97.5 | 10, 102 | 3.1240 | 1.428 | 0.710, 0.0023 | 7.7 | 22.6 | 5.1 |
| tt | 100 | 7, 167 | 3.2042 | 1.417 | 0.711, 0.0025 | 8.6 | 23.0 | 5.0 |
| tt | 102.5 | 5, 151 | 3.2843 | 1.443 | 0.705, 0.0042 | 23.6 | 22.7 | 7.7 |
| fast | 97.5 | 14, 133 | 3.1235 | 1.627 | 0.691, 0.0035 | 36.2 | 17.8 | 7.6 |
| fast | 100 | 11, 157 | 3.2038 | 1.604 | 0.690, 0.0037 | 39.0 | 18.2 | 8.5 |
| fast | 102.5 | 9, 122 | 3.2842 | 1.614 | 0.686, 0.0060 | 97.3 | 18.5 | 10.1 |
| slow | 97.5 | 5, 197 | 3.1241 | 1.257 | 0.722, 0.0015 | 0.8 | 30.3 | 2.3 |
| slow | 100 | 3, 196 | 3.2025 | 1.307 | 0.716, 0.0011 | 0.4 | 28.9 | 3.8 |
| slow | 102.5 | 1, 205 | 3.2835 | 1.355 | 0.711, 0.0017 | 1.1 | 27.8 | 5.5 |

| block figure | tt | fast | slow |
|---|---|---|---|
| receiver jitter (fs) | 187.3 | 147.1 | 260.7 |
| detector offset, pin lead of fb at which early turns (ps) | 7.02 | -0.55 | 21.51 |
| detector hysteresis (ps) | -0.00 | -0.01 | -0.06 |
| detector aperture, bound (ps) | 0.50 | 0.50 | 0.50 |
| detector input buffer jitter (fs) | 385.1 | 254.1 | 669.4 |
| divider delay, tank to fb (ps) | 756.6 | 580.7 | 990.0 |
| divider jitter at fb (fs) | 362.4 | 378.6 | 453.8 |
| fb driver input ramps, true and complement (ps) | 61.9, 90.6 | 48.2, 78.2 | 88.4, 110.8 |

| divider stage, delay (ps), held current (µA) and jitter (fs) | tt | fast | slow |
|---|---|---|---|
| cml_div2 | 48.7, 114, 175.7 | 39.2, 112, 155.7 | 50.5, 117, 197.5 |
| input_pair | 61.7, 102, 196.7 | 35.3, 112, 182.6 | 84.3, 88, 247.5 |
| stage1 | 46.6, 226, 67.0 | 39.5, 265, 90.2 | 52.6, 183, 80.9 |
| stage2 | 79.5, 208, 76.9 | 62.7, 240, 110.8 | 104.9, 172, 89.4 |
| stage3 | 98.1, 118, 101.0 | 75.0, 142, 116.8 | 137.5, 94, 130.2 |
| stage4 | 104.1, 117, 101.0 | 78.9, 141, 116.4 | 145.8, 93, 129.2 |
| divided | 112.2, 119, 108.3 | 86.0, 143, 125.8 | 145.2, 94, 141.8 |
| split | 35.2, 119, 73.8 | 23.6, 153, 54.3 | 52.2, 84, 115.2 |
| first_pair | 55.1, 173, 81.8 | 47.8, 220, 99.0 | 66.8, 133, 108.9 |
| second_pair | 46.0, 357, 49.3 | 33.7, 463, 38.1 | 68.2, 257, 78.1 |
| fb | 69.3, 430, 68.6 | 58.9, 501, 90.0 | 81.9, 363, 78.7 |

| source, rms jitter 10 kHz to 50 MHz (fs) | tt, 97.5 MHz | tt, 100 MHz | tt, 102.5 MHz | fast, 97.5 MHz | fast, 100 MHz | fast, 102.5 MHz |
|---|---|---|---|---|---|---|
| core pairs | 49.0 | 48.1 | 48.2 | 36.3 | 36.3 | 36.2 |
| coil | 34.2 | 33.6 | 33.6 | 24.2 | 24.2 | 24.2 |
| tail and its bias | 11.1 | 10.9 | 10.9 | 14.5 | 14.5 | 14.5 |
| switches | 10.5 | 10.3 | 10.3 | 6.2 | 6.2 | 6.2 |
| varactors | 1.0 | 1.0 | 1.0 | 0.5 | 0.5 | 0.5 |
| receiver | 41.0 | 41.2 | 40.5 | 35.1 | 34.6 | 34.0 |
| detector | 84.3 | 84.7 | 83.3 | 60.6 | 59.7 | 58.8 |
| divider | 79.3 | 79.7 | 78.4 | 90.3 | 88.9 | 87.6 |
| total (ps) | 0.137 | 0.137 | 0.136 | 0.123 | 0.122 | 0.120 |
| σ at the detector (ps) | 0.593 | 0.594 | 0.591 | 0.513 | 0.516 | 0.515 |
| LSB time, model table (ps) | 1.128 | 1.156 | 1.185 | 1.331 | 1.347 | 1.381 |
| jitter transfer bandwidth, model (MHz) | 1.29 | 1.39 | 1.38 | 1.51 | 1.51 | 1.49 |

| CPU time (s) | tt, model bench | fast, model bench | slow, model bench | tt, three references | fast, three references | slow, three references |
|---|---|---|---|---|---|---|
| pre-runs | 8.2 | 8.6 | 5.8 | 23.4 | 28.7 | 19.5 |
| kick runs | 52.3 | 57.4 | 48.9 | 176.1 | 163.1 | 128.1 |
| tank noise decks | 1.4 | 6.4 | 1.2 | 4.7 | 15.3 | 2.9 |
| divider noise deck | 0.5 | 0.5 | 0.4 | 0.5 | 0.3 | 0.4 |
| receiver deck | 17.4 | 43.2 | 16.1 | 19.9 | 32.9 | 14.9 |
| detector ramps and noise | 101.4 | 170.5 | 192.7 | 107.4 | 140.7 | 114.6 |
| whole characterisation | 181 | 287 | 265 | 332 | 381 | 280 |

<!-- end of the written tables -->

The specification's limit on rj_ps is 2.0 ps at the worst corner.

The tt and fast model benches met every row but noise_agreement, which the model bench also missed before these changes (52.5 % at tt on commit 11c65ed). At slow the model bench stopped after its block figures: the model locked with 21 to 23 ps of phase error, past the 20 ps that its lock assertion allows, because the detector turns at a pin lead of fb over 21 ps there. That offset is the detector's own (RR-4 in the design review), so the slow column holds block figures and no budget.

With fb and fbb from the divider's drivers the detector's turn at tt moved from a pin lead of -0.51 ps, which the model bench found with 30 ps sources through 300 Ω on commit 11c65ed, to the offset in the table above. The divider's jitter at tt is 2.2 times the kT/C bound of 5 fF a node that the model bench gave on commit 11c65ed (166 fs), and the input pair and cml_div2 give most of it.

The DCO rows at 97.5 and 102.5 MHz come from benches/noise.py run on its own in a copy of each corner's model bench folder (with signoff's ngspice settings), at the band and code that the model's fitted table gives for each reference. The budget columns use the 100 MHz DCO figures at every reference, because the model bench of these runs passed one setting to the characterisation.

The kick runs and the detector's ramps cost the most. Two kicks a cycle took the three kick runs at tt from 130 to 119 s of CPU (commits 6346e93 and 077b445), because the 100 MHz run must still hold an edge of fb, and they moved the ISF mean (see Checks of the method), so the kicks stay one a cycle. The receiver deck is the rx bench's own, with its second front end for the power figure, and it costs most at fast.

## What the estimate leaves out

- Noise that modulates the varactors' wells (driver noise, supply) changes the tank's capacitance. A held tank sees only the current this noise drives through the varactors, not the frequency modulation.
- .noise gives each device's density without its sign, so the noise near DC is weighted by the ISF's mean and the cycle's mean density, not by the mean of their product.
- The sense amplifier's own noise is not in the detector figure. The divider's figure takes white channel noise over each edge's slewing time, leaves out flicker noise and counts the fb path alone.
- The ΣΔ dither and the bang-bang decisions are left out of the random jitter estimate. The budget's quantization terms take them as white noise, which holds when the device noise dithers them.
- No crossing corner (slow and cold, fast and hot at 1.71 V) was run.
