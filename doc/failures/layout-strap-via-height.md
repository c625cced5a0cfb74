# Detector opens after the straps were narrowed

**What failed.** When source and drain straps were sized from each device's current instead of filling the diffusion, LVS found 110 nets in the layout against 36 in the schematic. Every detector transistor's source and drain were open, and DRC still passed.

**Cause.** The smallest strap became 0.3 um, and the via1 inside it, drawn 0.03 um in from each end, was 0.24 um tall. Magic writes no cut into a via1 area under its 0.26 um minimum and reports no error for it, so the straps never reached the diffusion columns.

**Fix.** A strap is at least 0.36 um wide, or 0.325 um where a 1 um device leaves no more room, so that every via1 area is at least 0.26 um.
