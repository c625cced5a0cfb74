# Transistor loop near the 30-minute mark

**What failed.** The first timing of the transistor loop at tt put the whole bench (band scan, fine preset run, held run and 40 closed-loop cycles) at about 30 minutes on one core, with other simulations running beside it.

**Cause.** Nearly three quarters of the matrix load time goes to the 130 kit varactor instances of the fine bank. Their charge and gate resistance are behavioural expressions, and a DCO deck with the varactors swapped for linear capacitors (a profiling copy only) loaded in a quarter of the time. The step is bound by the 6.25 ps maximum, at 3.7 Newton iterations a point.

**Fix.** The bench spends as little simulated time as it can outside the 40 cycles. The band comes from a scan of four bands at mid-code with short windows, only the chosen band gets three fine codes, and the held run covers just the first decision and three cycles after it. The 40-cycle deck itself is kept as the plan has it, and each part's run time is recorded in the README.
