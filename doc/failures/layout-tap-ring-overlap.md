# Front end tap rings too close between rows

**What failed.** The first DRC-clean attempt of the front end stopped at 176 licon.2 errors (diffusion contact spacing under 0.17 um) in both the kit's KLayout deck and Magic.

**Cause.** Rows of transistors were stacked so that the guard ring of one row lay on the ring line of the row below. Rings of different widths place their contact arrays on different pitches, so the two overlapping rows of tap contacts came closer than 0.17 um wherever they did not coincide.

**Fix.** Ring lines of neighbouring rows are now 0.7 um apart, and the m1 strap along the outer ring sides still joins every ring of a band. The PMOS rings, whose own n-wells would then be closer than the n-well spacing, sit in one n-well that the script paints over the whole PMOS band.
