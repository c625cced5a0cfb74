# The tracking bandwidth fell under 1 MHz at slow

**What failed.** With the ΣΔ at ck_sd and the block inputs from the detector's and the divider's own runs, the model's bandwidth at its worst fraction was 0.955 MHz at slow, 97.5 MHz, with TRIM 232 (model bench), against the specification's 1 MHz.

**Cause.** The detector's σ rose to 0.58 ps at slow, because its ramps and noise now come through the divider's drivers and the divider's jitter from its own .noise run, and the first stage's 1 - z^-2 shaping adds dither. A bang-bang detector's gain falls as 1/σ.

**Fix.** TRIM 280 (β·LSB time 0.083 ps). The model then gave 1.21 to 1.51 MHz at slow and 1.85 to 2.58 MHz at fast, with peaking at most 0.77 dB, over every reference, fraction and seed (CI run of 97211d8). TRIM 256 gave 1.09 MHz at slow.
