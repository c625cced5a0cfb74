# Loop filter too deep for one reference cycle

## What failed

The first loop filter formed the next fine code in one reference cycle from four carry chains in series. The integrator took its step of alpha, the proportional step of beta was added to that, the sigma-delta residue was added to the level, and the integer code took the carry before the thermometer decode.

We synthesised rioma_ctrl with yosys (`synth -flatten -noabc`, then ABC's speed script against sky130_fd_sc_hd__ss_100C_1v60) and let OpenROAD buffer and size it without placement. At a 9.75 ns clock, the period at 102.5 MHz, with a 5 % derate, the worst setup slack was -4.31 ns.

## Cause

Every step used the result of the one before, so the cycle held three 26-bit sums and an increment in a row. The falling-edge sample of early also drove the decode, which left that half-cycle path with more than a selector to cross.

## Fix

- The filter now holds the two levels of the coming cycle in registers, the integrator plus and minus gamma (alpha + beta). Each is formed a cycle ahead from the present integrator in one sum with beta or 2 alpha + beta, and a clamped integrator step is resolved from its carry, so the clamping is the same as before.
- The sigma-delta adds its residue to the registered levels, which is one sum a cycle.
- Both candidate codes are decoded during the cycle, and the sample of early only selects between registered candidates.
- The gains, the integrator and both levels load while the reset is held, so preset mode still closes the loop at the third edge after en.

The same synthesis now gives +0.77 ns of setup slack at the slow library and +0.19 ns of hold slack at sky130_fd_sc_hd__ff_n40C_1v95. These are estimates before placement, with an ideal clock.

One behaviour changed. A new gain reaches the proportional path one cycle after the integrator, which matters only at a gear change. ctrl_tb checks it on the change from settle to acquisition.

## Note for the flow

With the stock flow's full-adder extraction, a 26-bit sum ripples through about 24 sky130_fd_sc_hd__fa cells, which take about 15 ns at the slow library. The logic needs parallel-prefix adders, which `SYNTH_ARGS = -noabc` keeps.
