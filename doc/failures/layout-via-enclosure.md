# Via1 enclosure on generator metal

**What failed.** After the tap rings were fixed, Magic reported over 800 errors of "Metal1 overlap of Via1 < 0.03um in one direction" and KLayout reported via.5a and m2.5, at every source, drain and gate via of the front end.

**Cause.** The generators draw diffusion columns 0.23 um wide and gate pads 0.23 um tall, narrower than a 0.26 um via1. The via widened the metal to its own size, and Magic checks the extra 0.03 um over the whole edge of the via, corners included, so a strap that covered only the middle of the via's height did not count.

**Fix.** Each via1 is drawn 0.03 um inside its strap in one direction, and the script paints m1 and m2 over the full via outline plus that margin (columns get m1 as wide as the via over the strap's height, gate pads a 0.32 um wide patch). Via2 and via3 are drawn 0.04 to 0.05 um inside the m3 edges, because m3 must enclose them by 0.065 um.
