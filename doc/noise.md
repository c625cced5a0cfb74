# Phase noise and random jitter

The random jitter of Rioma is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so we take the DCO's impulse sensitivity function (ISF) from charge kicks, the noise currents into the tank from .noise at bias points of one cycle, and combine them as in A. Hajimiri and T. H. Lee, "A general theory of phase noise in electrical oscillators", IEEE Journal of Solid-State Circuits, 1998. The receiver, detector and divider add white jitter at the detector's inputs. A z-domain model of the tracking loop then gives the integrated jitter at the output from 10 kHz to 50 MHz. benches/noise.py makes every block figure at one corner, model/noise_budget.py holds the loop and the integration, and benches/plot_noise.py draws the spectra.

Every figure below is from the schematic and is an estimate from device noise.

## Method

DCO impulse sensitivity:

- The tank runs on the dco bench's own deck (coil, cml_div2, tspc_div16, obuf and the serializer clock entry), at the band and fine code under test and at 200 steps a DCO cycle.
- A short run at the dco bench's step gives the frequency, amplitude and common mode. The kick run starts from tank voltages whose difference drives the coil's peak current through its series loss, so the oscillator starts near a zero crossing with its steady amplitude.
- After 10 cycles, a bench current source injects trapezoid pulses of ±0.5 % of the tank's charge swing (q_max = A/(ω²L)) between outp and outn, one a cycle, at 16 phases. Both kicks of a phase are a whole number of cycles apart, so they land on the same phase.
- One least-squares fit of all zero crossings (a line with a slow quadratic drift, an offset for falling crossings and a step at every kick) gives each kick's shift. Half the difference of the +q and -q shifts cancels the shift that the kick's breakpoints give the trapezoidal rule. Phase 0 is the rising zero crossing of outp - outn, and a positive ISF advances the phase.
- A Fourier series up to the fourth harmonic through the 16 samples gives the ISF's mean and rms.

Noise currents into the tank:

- The tank is held at its voltages at 16 phases of the last cycle before the kicks, by voltage sources on outp and outn. A pair of current-controlled sources turns half the difference of their currents (the differential current into the tank) into the .noise output.
- .noise runs at 1 MHz and at the carrier for each bias point, with the Sparse solver. Each device's noise is added into one group: core pairs, tail and its bias (tail devices, mirror, segments and the bias block), coil, varactors (fine bank with its drivers) and switches (coarse bank, its drivers and the code inputs). A point fails unless the groups add up to the total output noise within 2 %.
- The held deck carries the DCO and its coil without the dividers, obuf and clock entry. Their latches made every held operating point need gmin stepping (about 100 s of .noise at fast), while their own noise into the tank was 28 to 32 dB under the core pairs at tt, slow and fast in runs that held them.

Phase noise by group, with S_φ(f) = w/f² + k/f³ (one-sided):

- White noise near the harmonics is weighted by (Γ - Γ_mean)² at each bias point with the carrier-frequency density, and white noise near DC by Γ_mean² with the 1 MHz density less its flicker part.
- Flicker noise is weighted by Γ_mean² with the cycle's mean flicker density at 1 MHz, falling as 1/f.
- The coil counts only near the carrier, because the held tank shorts it at low frequency.
- The free-running DCO's jitter over one 10 ns reference period is sqrt(w·10 ns/2)/f0 for the white part.

Receiver, detector and divider:

- The receiver's jitter comes from the rx bench's own deck at the corner (.noise at the crossing bias point over the output slope).
- The detector's offset comes from lead ramps of fb against ref at 1 ps steps, 3 ns a cycle, read at the detector's pins. A coarse ramp brackets the turning points, and a fine ramp at 0.5 ps resolves them, climbing and then falling. Each ramp opens with a cycle 8 ps from the decision point, because the first decision follows the latch's initial state. The offset is the mean of the climbing and falling turning points, and the gap between them is the detector's hysteresis. A noiseless run shows no window of random decisions, so the aperture is given as the 0.5 ps fine step that bounds it.
- The detector's noise is the own noise of each input buffer stage (data and clock, two inverters each), taken by .noise from 10 kHz to 100 GHz with that stage held at its switching point, over that stage's slope in the ramp. The sense amplifier's own noise is not included.
- The divider's delay runs from the tank crossing that clocks cml_div2 to the last rising edge of fb in the kick run, traced stage by stage. Its jitter is a bound, kT/C at 5 fF on every switching node over its slope, because a held operating point of the latches and TSPC stages would not be the one they switch through.

Loop:

- G(z) = K·t_LSB·(β + α/(1 - z⁻¹))·z⁻²/(1 - z⁻¹) with K = sqrt(2/π)/σ, so that the loop has two cycles of delay (one of sampling, one of phase integration).
- DCO noise reaches the output through 1/(1 + G). The receiver, detector and divider jitter are white at the reference rate, 2σ²/f_ref one-sided, and reach the output through G/(1 + G).
- Past half the reference frequency (the last 1.25 MHz of the band at 97.5 MHz) the sampled loop's transfer is taken as its mirror image.
- The tracking gear is β·t_LSB = 0.05 ps with α = β/256. σ at the detector is the ΣΔ dither's 0.36 ps with every random source above added in quadrature.

Quantization of the loop:

- The first-order ΣΔ rounds the fine level to a whole code every reference cycle. Its rounding error e is spread over one LSB (variance 1/12 LSB²), and the phase that the DCO accumulates carries t_LSB·e. We take it as white at the reference rate, 2·t_LSB²/(12·f_ref) one-sided, and it reaches the output through 1/(1 + G) like the DCO's own noise.
- A bang-bang decision is the linear gain K times the detector's input plus a quantization noise. Under Gaussian jitter that noise has a variance of 1 - 2/π in decisions squared and is uncorrelated with the input (Bussgang), which is (π/2 - 1)·σ² referred to the input. It is white at the reference rate and reaches the output through G/(1 + G) like the receiver.
- Neither term is device noise. rj_ps, the estimate of random jitter that the specification's row holds, is device noise alone. The budget gives the two quantization terms apart, and their sum with the device noise (rj_with_quantization_ps) is what the model's time-domain jitter is compared with, because the model's output phase holds all three.

## Checks of the method

| check | result |
|---|---|
| ISF of a lossy LC tank with a cubic negative conductance (tests/test_noise.py) | 0.9994 cos(x) - 0.022 sin(x), mean -0.0004, rms 0.707 |
| ISF mean at tt, kicks one and two cycles apart | 0.0047 and 0.0032, so the mean is resolved to about ±0.002 |
| kick fit residual, tt and slow | 7.9 fs and 6.0 fs against kick responses of about 250 fs |

## Results at tt

Run: benches/noise.py at tt (tt, 1.8 V, 25 °C) on signoff's header and netlist of the model bench, band 8 fine 80 (3.204 GHz), schematic. It took 232 s of CPU.

| DCO group | L(1 MHz) (dBc/Hz) | flicker corner (kHz) |
|---|---|---|
| core pairs | -125.0 | 2.3 |
| coil | -128.1 | 0 |
| tail and its bias | -134.6 | 760 |
| switches | -138.3 | 0 |
| varactors | -161.1 | 0 |

| block figure | tt |
|---|---|
| f0 (GHz) | 3.2041 |
| tank amplitude, differential (V) | 0.732 |
| ISF rms, mean | 0.704, 0.005 |
| DCO 1/f³ corner (kHz) | 31 |
| DCO jitter over 10 ns, white FM (fs) | 22.3 |
| receiver jitter (fs) | 191.6 |
| detector offset, pin lead of fb at which early turns (ps) | -0.44 |
| detector hysteresis (ps) | 3.12 |
| detector aperture, bound (ps) | 0.5 |
| detector input buffer jitter (fs) | 270 |
| divider delay, tank to fb (ps) | 756 |
| divider jitter bound (fs) | 165 |

The whole DCO gives about -123 dBc/Hz at 1 MHz, better than the -115 dBc/Hz assumed in the random-jitter budget of Rioma architecture (Budgets). The tail and its bias give 5.3 % of the DCO's phase noise power from 1 to 50 MHz, well under a quarter, so pgate is not filtered.

doc/plots/phase_noise_tt.png shows each group of the free-running DCO and the output with the loop closed, drawn by benches/plot_noise.py from the run above with an LSB time of 1.111 ps (band 8 at tt in the dco bench). Inside the loop's bandwidth the output sits between -122 and -120 dBc/Hz, set by the receiver, detector and divider.

## Budget

The loop uses f_ref = 100 MHz and the tracking gear above.

| source, rms jitter 10 kHz to 50 MHz (fs) | tt, band 8 fine 80 | slow, band 15 fine 255 |
|---|---|---|
| core pairs | 47.4 | 91.0 |
| coil | 33.1 | 64.7 |
| tail and its bias | 17.4 | 11.1 |
| switches | 10.2 | 22.3 |
| varactors | 0.7 | 1.3 |
| receiver | 40.9 | 44.9 |
| detector | 57.5 | 88.6 |
| divider | 35.2 | 45.0 |
| total (ps) | 0.100 | 0.158 |
| σ at the detector (ps) | 0.516 | 0.701 |
| jitter transfer bandwidth (MHz) | 1.48 | 1.07 |

The specification's limit is 2.0 ps at the worst corner.

The slow run (ss, 1.71 V, 125 °C) is at band 15 fine 255, where the tank swings least (1.02 Vpp in the dco bench). It oscillates at 2.791 GHz with 1.04 Vpp, below the output range, so it bounds the DCO's noise rather than an operating point. Its LSB time is 0.788 ps (band 15 at slow), and the loop is still taken at 100 MHz. At slow the DCO gives -119.7 dBc/Hz at 1 MHz, the receiver 247 fs, the detector's buffers 488 fs with an offset of +3.9 ps and 3.0 ps of hysteresis, and the divider 981 ps of delay with a bound of 248 fs. The run took 235 s of CPU.

## In the model bench

The model bench calls the characterisation at its own operating point near 3.2 GHz and feeds the budget with its trimmed tracking gear and its own σ at each reference frequency. In `signoff sim signoff/rioma.toml model` runs at each corner (model), rj_ps, the worst over 97.5, 100 and 102.5 MHz, and the characterisation's CPU time were:

| corner | rj_ps | characterisation CPU (s) |
|---|---|---|
| tt | 0.101 | 173 |
| slow | 0.140 | 198 |
| fast | 0.080 | 272 |

At fast the receiver's deck takes about 100 s of that, because every operating point of its bisection needs gmin and source stepping there.

The bench also compares the model's time-domain jitter (rj_sv_ps) with the budget's device noise and quantization together. Runs of commit 58b7019 at each corner (model, on block figures from the schematic blocks and the extracted front end), each figure at the reference frequency with the worst agreement:

| corner, f_ref (MHz) | rj_ps | ΣΔ term | decision term | rj_with_quantization_ps | rj_sv_ps | agreement (%) |
|---|---|---|---|---|---|---|
| tt, 100 | 0.116 | 0.323 | 0.094 | 0.356 | 0.330 | 7.4 |
| slow, 100 | 0.161 | 0.260 | 0.113 | 0.326 | 0.295 | 9.3 |
| fast, 97.5 | 0.088 | 0.395 | 0.092 | 0.415 | 0.388 | 6.7 |

Runs of commit 82c1e7b, after the output buffer changed, gave 7.7 % at tt and 5.6 % at fast, and none at slow, where the model did not lock at 102.5 MHz. The specification's limit on the agreement is 20 %. The quantization terms carry most of the power, so the comparison checks the device noise only coarsely. At tt and 100 MHz the model's device noise could be about 2.3 times the budget's before the two part by 20 %.

## What the estimate leaves out

- Noise that modulates the varactors' wells (driver noise, supply) changes the tank's capacitance. A held tank sees only the current this noise drives through the varactors, not the frequency modulation.
- .noise gives each device's density without its sign, so the noise near DC is weighted by the ISF's mean and the cycle's mean density, not by the mean of their product.
- The sense amplifier's own noise is not in the detector figure, and the divider's figure is a bound.
- The ΣΔ dither and the bang-bang decisions are left out of the random jitter estimate. The budget's quantization terms take them as white noise, which holds when the device noise dithers them. With the noise switched off, the ΣΔ's pattern near a whole code moves part of its power below 5 MHz, and the limit cycle is a deterministic figure of the model.
- No crossing corner (slow and cold, fast and hot at 1.71 V) was run.
