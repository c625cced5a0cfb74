# Drawn detector decided 13 to 26 ps late

**What failed.** The compact redraw of the detector (doc/failures/layout-detector-wiring.md) decided again, but turned early high only with fb 13 to 18 ps behind ref at tt, 21 to 26 ps at slow and 7 to 12 ps at fast (direct ngspice runs on the extraction). That is outside the bbpd bench's ramp and outside the ±5 ps at which every decision must have the right sign. The schematic bbpd bench gave -2.68, +0.78 and -4.2 ps.

**Cause.** The extraction adds wiring to the clock path that the schematic does not carry (ck 12.6 fF, ckb 7.2 fF), so ck rises later after ref than the data buffers' outputs rise after fb: ref to ck took 107 ps against 68 ps in the schematic, fb to dp 167 ps against 107 ps. The trim capacitors on dpb and dnb had been set to balance the two paths on the schematic.

**Fix.** The trim capacitors grew from 3.31 to 3.65 µm square, in circuits/bbpd.spice and in the layout script, which centres the drawn detector. The schematic detector is no longer centred, and no bench simulates it.

## Results

bbpd bench (`signoff sim` at each corner), extracted front end with 3 µm supply trunks, after this fix and the one in doc/failures/bbpd-extracted-memory.md. With the final 4 µm trunks the CI run of f747060 gives -1.0, -1.25 and -1.25 ps.

| Corner | Offset (phase advance of fb at the pins) | Sign errors at 5 ps and more | Clock to early |
|---|---|---|---|
| tt | -0.95 ps | 0 | 729 ps |
| slow | -1.05 ps | 0 | 1205 ps |
| fast | -1.25 ps | 0 | 530 ps |
