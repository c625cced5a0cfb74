# Integrator left behind by the gear ladder

## What failed

The first closed-loop runs of loop_tb reached tracking and never locked. They ran on a minimal plant of the bench's own, written before the model's plant was in, with tables fitted to the dco bench's end figures at tt. At 97.5 MHz the phase error grew by about 1 ps a cycle from the middle of the ladder on, early stayed low for hundreds of cycles, and the integrator crept down by 0.004 LSB every 24 cycles.

## Cause

The ladder divided α by four at each step, so α/β fell from 1/16 to 1/256 within four steps. The integrator then needed β/α cycles, 256 and more, to settle, and each step lasted 24. It still held about one LSB of the bias that the asymmetric limit cycle of the acquisition gear leaves in it when β fell below one LSB, and from there the proportional path could no longer hold the phase.

The held code of the trim was the integrator's integer part, which wandered by several LSB in the acquisition gear.

## Fix

- α stays at β/16 through the ladder, so the integrator settles in 16 cycles, and drops to β/64 only for the last two steps. Tracking then takes β/256.
- The held code is the mean bank code over the last 128 acquisition cycles, and the integrator is loaded with it when the trim ends.

Every cold start of loop_tb around the model's plant, with the tables of the dco bench runs at tt, slow and fast, now locks, with the integrator moving by less than 0.01 LSB in the last ladder steps.
