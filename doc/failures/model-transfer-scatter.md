# Jitter transfer too noisy to read a bandwidth

## What failed

The first transfer run applied 16 tones of 0.25 ps from 0.1 to 10 MHz to the reference, 4000 cycles each, and read |H| by a lock-in on the output phase. With trial noise levels (receiver 0.19 ps, detector 0.2 ps and 1 ps of offset, DCO 80 fs over a reference period) at 100 MHz on the tt table, neighbouring tones scattered by about 2 dB, so the -3 dB point could land anywhere between 1 and 1.6 MHz.

## Cause

The tone must stay small against the jitter that the detector sees, because a bang-bang detector's gain falls as that jitter grows. At 0.25 ps the tone adds about 6 % to it. The output noise inside the lock-in's bandwidth (f_ref over the cycle count, 25 kHz) was then about a quarter of the tone. Larger tones would measure a different loop.

## Fix

- Each transfer is run twice with the same seed, once with the tones and once without, and the lock-in reads the difference. The DCO's random walk and every draw are common to both, so the scatter halved.
- The detector gain of the linearised loop (two cycles of delay, proportional and integral paths, the fine LSB time) is fitted to the measured |H| of all tones, and bw_mhz and peaking_db come from that fitted loop. The tones alone are still read and logged.
- Tones above 3 MHz were dropped. They sat on a noise floor near -9 dB, which pulled the fit toward a wider loop (1.34 to 1.65 MHz over seeds 1 to 4).

With six tones from 0.5 to 2.8 MHz, 12 000 cycles each, the same four seeds gave 1.00, 1.06, 1.12 and 1.03 MHz, and the fitted loop matched the tones within their scatter, including the fall to -0.5 dB at 0.5 MHz.
