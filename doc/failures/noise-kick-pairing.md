# Charge kicks of both signs shifted the phase the same way

**What failed.** The first kick run on the van der Pol tank of the tests gave an ISF of about 0.004 instead of a cosine of amplitude 1. Every kick delayed the crossings by up to 250 fs, whatever its sign, so half the difference of each pair almost cancelled.

**Cause.** The kicks were spaced 2.5 cycles apart, so the -q kick of each pair landed half a cycle after its +q kick. The ISF of a tank changes sign over half a cycle, and a negative charge at the opposite phase gives the same shift as a positive one.

**Fix.** Kicks are now a whole number of cycles apart (one), so both kicks of a pair land on the same phase. The tank of the tests now gives an ISF of 0.9994 cos(x) with a mean of -0.0004, and a test checks that both kicks of every pair are a whole number of cycles apart.
