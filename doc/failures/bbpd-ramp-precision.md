# bbpd bench placed its edges to the picosecond only

**What failed.** On the drawn front end the bbpd bench's fine ramp, meant to step fb by 0.25 ps, stepped it in about 1 ps jumps (-1.6, -0.7, -0.6, 0.4 ps at the pins), so each turning point was known only to about 1 ps.

**Cause.** The deck built its PWL edges as strings, and ngspice turns a number into a string with six digits, which is a picosecond at 100 to 400 ns. ref's crossings, kept as strings for the second ramp, lost the same digits. On the schematic the rounding happened to fall between the ramp's steps.

**Fix.** The edges go to the sources as vectors (`alter @vd[pwl] = data`), which keep full precision, and ref's crossings are kept as their drift from whole reference periods, a few picoseconds that six digits hold to a femtosecond. The first ramp is placed on ref's crossings through the settling cycles from the timing run, because on the drawn block at fast ref's edge drifts by 4.6 ps over those cycles and moved the coarse ramp by as much. The model bench's detector ramps, written from Python with twelve digits, had the same drift and now take the same timing run.
