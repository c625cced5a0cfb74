# The ΣΔ's two stages missed setup at the slow view

**What failed.** The first flow runs of the two-stage ΣΔ missed setup at the slow view (ss, 1.60 V, 100 °C, 5 % derate) on five kinds of path (flow bench):

| path | slack (ns) |
|---|---|
| ck_sd stage: the accumulator's carry through the neighbour and entry multiplexers into the bank registers | -1.65 |
| crossing: an entry's decision bit through the decode into the bank registers, against its 3.0 ns bound | -1.58 |
| first stage: ref's falling-edge decision into the next levels on the rising edge | -1.13 |
| the entry multiplexer that gave early into the sequencer's next state, half a cycle | -0.34 |
| bank flip-flops through the start-point multiplexer to the pins, against a quarter period | -0.42 |

**Cause.** Two of them were ABC's doing. The RTL formed all four residue sums and let the late decision select, and the per-entry decoders ahead of the entry multiplexer, but the area script shared the adders and the decoders behind the multiplexers, which put the decision on the adders' carry and the decode in the ck_sd cycle. A maj3 cell takes 0.65 to 0.7 ns there, so even a 3-bit carry and a multiplexer miss a 2.44 ns cycle. The early sample had become a multiplexer of the two entries' decision bits in front of the sequencer.

**Fix.** Each cut is a register, which synthesis cannot undo: the residue of a decision is carried two cycles later (shaping 1 - z^-2), the fraction is two bits and the carry is registered, the entries' bank words are decoded in the ref domain and the newest is taken into a ck_sd register before the accumulator uses it, and early has a flip-flop of its own. The pins need only settle before ck_sd's next edge, because the DCO's drivers are unclocked. The CI run of 97211d8 met setup at +0.003 ns (ck_sd) and +0.330 ns (ref). The added register costs a ck_sd cycle of loop delay (the control bench's listed miss) and the shorter fraction raised the limit cycle from 0.52 to 0.69 ps to 1.19 to 1.73 ps pp (limit_cycle_target on the pending list).
