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
- That noise integrates on the node for the time I takes to slew half the node's swing, T = swing/(2·slope), so the stage's crossing moves by sqrt(S·T/2)/I. The divider's jitter at fb is the root sum of squares over the stages. The fbb path's own stages are not added, and the detector sees each of its inputs with half weight.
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

The tables below are written by benches/plot_noise.py from blocks.json and model_figures.json in the model bench's run folders. doc/plots/phase_noise_tt.png is drawn by the same script from the tt run at 100 MHz, with the model's own tracking gear, LSB time and σ.

<!-- tables written by benches/plot_noise.py -->
<!-- end of the written tables -->

The specification's limit on rj_ps is 2.0 ps at the worst corner.

## What the estimate leaves out

- Noise that modulates the varactors' wells (driver noise, supply) changes the tank's capacitance. A held tank sees only the current this noise drives through the varactors, not the frequency modulation.
- .noise gives each device's density without its sign, so the noise near DC is weighted by the ISF's mean and the cycle's mean density, not by the mean of their product.
- The sense amplifier's own noise is not in the detector figure. The divider's figure takes white channel noise over each edge's slewing time and leaves out flicker noise, which moves the edges by far less than a picosecond within a reference cycle.
- The ΣΔ dither and the bang-bang decisions are left out of the random jitter estimate. The budget's quantization terms take them as white noise, which holds when the device noise dithers them.
- No crossing corner (slow and cold, fast and hot at 1.71 V) was run.
