# Model's jitter 96 to 376 % above the noise budget

**What failed.** The model bench compared the time-domain model's jitter (rj_sv_ps, 0.40, 0.32 and 0.41 ps at tt, slow and fast) with the noise budget's (rj_ps, 0.117, 0.161 and 0.088 ps). They were 254, 96 and 376 % apart in the CI run of commit f747060, against the 20 % of the agreement row.

**Cause.** The two did not hold the same terms. The model runs rioma_ctrl itself, so its output phase carries the first-order ΣΔ's rounding of the fine code and the quantization of the bang-bang decisions. The budget held device noise alone. Spectra of that run's model records at tt and 100 MHz show it:

| band of the output phase (ps rms) | 10 to 100 kHz | 0.1 to 1 MHz | 1 to 5 MHz | 5 to 50 MHz |
|---|---|---|---|---|
| with every noise source | 0.035 | 0.100 | 0.116 | 0.290 |
| noiseless after lock | 0.001 | 0.019 | 0.035 | 0.286 |

Above 5 MHz both runs carry the same 0.29 ps, close to the LSB time over √12 (0.315 ps), which is the ΣΔ's rounding. The budget gave 0.116 ps in all.

**Fix.** The budget now carries the ΣΔ's rounding (t_LSB²/12, white at the reference rate, through the DCO's high-pass) and the decisions' quantization ((π/2 - 1)·σ² at the detector's input under Gaussian jitter, through the low-pass) as two terms apart from the device noise. rj_ps stays the device noise alone, the estimate of random jitter that its row holds. rj_agree_pct now compares rj_sv_ps with rj_with_quantization_ps, the device noise and both terms together. In model bench runs of commit 58b7019 (`signoff sim signoff/rioma.toml model` at tt, slow and fast) the model and the new budget agree within 7.4, 9.3 and 6.7 %, the worst over the three reference frequencies (4.3 to 7.4 % at tt, 1.3 to 9.3 % at slow, 2.1 to 6.7 % at fast). rj_ps is unchanged at 0.117, 0.161 and 0.089 ps.

**Caveat.** The quantization terms carry most of the power. At tt and 100 MHz the device noise is 0.116 ps of 0.356 ps, so the agreement would stay within 20 % with the model's device noise up to about 2.3 times the budget's. The row checks the loop's quantization closely and its device noise only coarsely.
