# dco bench too slow with the default solver

**What failed.** A 40 ns run of the DCO alone took 140 s, which put the 41-setting sweep near an hour a corner.

**Cause.** The deck ran on the default sparse solver. With about 1500 equations, matrix factoring took as long as loading the 130 varactor instances, whose charge and resistance are behavioural expressions.

**Fix.** The bench selects KLU in its transient options (the loop bench imports the same options). Factoring time fell twentyfold, and the varactor loading now dominates. Under signoff the full sweep with the real loads took 743 s at tt, 746 s at slow and 841 s at fast, one core each, while other jobs shared the machine. That is up to 40 % over our aim of 10 minutes. A shorter wait after each step trades directly against the settling error, which is about 0.1 LSB at the present 3.5 ns.

A later long sweep with 7.5 ns waits put the 3.5 ns wait's error at up to 0.93 LSB at tt, 3.5 LSB at slow and 0.29 LSB at fast, after the full-scale fine steps (DCO bench, section Settling after a code step).
