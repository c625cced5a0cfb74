# Detector ramps through the receiver showed false hysteresis

**What failed.** Once the bbpd bench drove the whole front end, with ref from the receiver on the board sine, its phase ramps showed a hysteresis of 0.005 ps at tt with 2 ps time steps, 0.32 ps with 0.5 ps steps and 0.54 ps with 0.25 ps steps, over the ±0.3 ps row. The same detector clocked by the old bench's pulse source, at the tight tolerances below, showed 0 ps.

**Cause.** Two things together.
- A fixed 2 ps step is too coarse for a decision that turns on a fraction of a picosecond once the clock edge comes from the receiver, which gives ngspice no breakpoint at the edge. Turning points moved by up to 1.3 ps with the step.
- The receiver starts from its operating point with the pins at rest, and its slow nodes (common-mode feedback, band-limit and decoupling capacitors) then move ref's edge by about 1.2 ps over the first 100 ns. The ramp climbs in the first cycles and falls in the later ones, so that drift showed as hysteresis. ref's crossing itself is measured each cycle, but the detector switches at its own threshold, where the drifting edge shape shifts the decision.

**Fix.**
- Both detector benches (the bbpd bench and the model bench's detector ramps) set `reltol=1e-4 trtol=1` with a 5 ps cap in place of the fixed step. At tt this put the turning points within 0.06 ps of 0.25 ps steps in a twentieth of the CPU time.
- Every ramp opens with 15 cycles of fb 12 ps (bbpd bench) or 8 ps (model bench) behind ref while the receiver settles.
- The bbpd bench places its fine ramp on ref's crossings measured in its coarse ramp, cycle by cycle, and measures each phase advance at the pins.

## Results

bbpd bench, schematic, ngspice run directly on the bench's deck at tt (without signoff's ngspice settings, so figures differ slightly from signoff's):

| Time step | Opening cycles | Hysteresis | Offset | CPU |
|---|---|---|---|---|
| 2 ps fixed | 1 | 0.005 ps | -2.80 ps | 107 s |
| 0.5 ps fixed | 1 | 0.315 ps | -1.54 ps | |
| 0.25 ps fixed | 1 | 0.535 ps | -1.43 ps | 773 s |
| 5 ps, tight tolerances | 1 | 0.475 ps | -1.46 ps | 54 s |
| 5 ps, tight tolerances | 5 | 0.25 ps | -1.58 ps | 65 s |
| 5 ps, tight tolerances | 15 | -0.05 ps | -1.68 ps | 99 s |

bbpd bench as signoff runs it (`signoff sim ... bbpd`, schematic, 15 opening cycles): hysteresis -0.05, -0.05 and 0 ps, offset -2.68, +0.78 and -4.2 ps at tt, slow and fast.
