# Detector bench voided by a missing output edge

**What failed.** At leads of 2 ps and below early does not change at every cycle, and the bench's clock-to-output measure then found no crossing. signoff voids a run in which a failed measure feeds other lines, so the whole bench printed nothing.

**Cause.** The bench measured the output edge in every judged cycle, although a wrong or repeated decision has no edge.

**Fix.** The bench samples early just before and 4.8 ns after each reference edge and measures the output delay only where the two samples differ. A wrong decision counts as a sign error instead of voiding the run.
