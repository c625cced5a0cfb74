# dco bench too slow with the default solver

**What failed.** A 40 ns run of the DCO alone took 140 s, which put the 41-setting sweep near an hour a corner.

**Cause.** The deck ran on the default sparse solver. With about 1500 equations, matrix factoring took as long as loading the 130 varactor instances, whose charge and resistance are behavioural expressions.

**Fix.** The bench selects KLU in its transient options (the loop bench imports the same options). Factoring time fell twentyfold, and the varactor loading now dominates. The full sweep with the real loads takes about 10 minutes a corner on one core.
