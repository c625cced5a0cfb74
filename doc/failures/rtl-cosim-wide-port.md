# Wide ports garbled through d_cosim

## What failed

A test module with a 40-bit output, run in ngspice's d_cosim with Icarus, drove wrong levels on its pins. Bits 39, 37, 1 and 0 stayed low although they were set, while a 4-bit port of the same module was right. A 32-bit and a 31-bit port, tried next, came through intact.

## Cause

ngspice's Icarus interface passes each port's value as a single 32-bit word, so bits above 31 of a wider port are lost or shifted.

## Fix

The shell for d_cosim, rioma_cosim, splits fine_t[62:0] into fine_t_upper[62:32] and fine_t_lower[31:0]. Its pin list keeps the plain order from fine_t62 down to fine_t0. The smoke deck cosim_smoke.sp reads every thermometer unit and checks codes whose top unit falls on either side of the split (units 31 and 34).
