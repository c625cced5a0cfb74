# MIM bottom plates too close to other m3

**What failed.** KLayout reported capm.2b and capm.2b_a (1.2 um between a bottom plate and other m3) and Magic reported capm.11 (1.34 um from the MIM to unrelated m3) at the receiver's capacitors.

**Cause.** The top plate was brought out on an m3 pad 0.4 um from the bottom plate, and rows of passives were only 1 um apart, so the 30 um decoupling capacitor sat 1 um above the band-limit capacitor's pad.

**Fix.** The top plate leaves on an m4 tab to an m3 pad 1.5 um outside the bottom plate, and rows of passives are 2 um apart.
