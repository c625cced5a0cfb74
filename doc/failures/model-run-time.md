# Model too slow for the bench's cycle count

## What failed

The first closed-loop model ran 22 000 reference cycles of a tracking run in 9.6 s, about 440 µs a cycle. The model bench needs roughly 200 000 cycles at each of three reference frequencies, which would have taken more than the whole bench's budget of 12 CPU-minutes a corner.

## Cause

Most of the cost was in the plant, not in rioma_ctrl.

- Each DCO crossing, fb edge and detector decision was a forked automatic task. In Icarus a call of an automatic function or task costs about 3 µs against 0.5 µs for a static one, and a fork allocates a new frame.
- The random sources used a 64-bit mixing generator written in SystemVerilog. One Gaussian draw took 28 µs, and every cycle made four or five of them even when the source was off.

## Fix

- The DCO and the divider's output are one process, which sleeps to the next crossing or fb edge. A code, bias or phase change interrupts the sleep by disabling its named block.
- The detector decides inside the reference process, a fixed delay after each ref edge.
- The plant's functions and tasks are static, because none of them waits.
- Every source draws from its own `$dist_normal` stream (7 µs a draw), and a source set to zero draws nothing.

The plant alone now runs 20 000 cycles in 2.1 s, down from 4.5 s with the forked processes and the built-in generators. The whole loop takes about 290 µs a cycle, of which the plant is about 100 µs and rioma_ctrl with the model's checks the rest.
