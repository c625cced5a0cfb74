# Gain and level adders behind the sequencer's decisions

## What failed

We estimated setup timing of rioma_ctrl with the new sequencer: yosys `synth -flatten -noabc`, ABC mapping against sky130_fd_sc_hd__ss_100C_1v60 with a 9.75 ns target, then OpenROAD's repair_design and repair_timing without placement, a 9.75 ns clock and a 5 % derate. The worst setup slack was -2.80 ns, from the gear override bit to the delta register of the loop gains.

## Cause

The ladder compared β with the final β (a multiplexer of the trimmed and the preset gain), chose between the halved and the final gains, and formed gamma and delta from the result, all in one cycle. That is a 24-bit comparison and a 26-bit sum in series. The next path, at -1.20 ns, ran from the state register through the choice of the integrator's start level into the level adders of the loop filter.

## Fix

- The ladder's decisions (halve, or the last two steps) are registered every cycle. β holds for a whole step, so they are always current when used.
- The integrator's start level is a register, written together with the load request.

The same estimate now gives -1.71 ns, on the loop filter's own path from the reset release through the start-level multiplexer into the level adder. The logic before the sequencer was built gives -1.76 ns on that path with the same script, so the sequencer adds no worse path. These are estimates before placement with an ideal clock, and they are not the flow's figures.
