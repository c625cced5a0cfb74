# Loop settled far from zero phase at slow

**What failed.** In the slow run of the first loop bench, early stayed low until fb led ref by 27 ps (about 5 ps at tt), so the loop settled about 25 ps from the zero that the bench measured against. The bbpd bench, stepping fb by ±5 ps around its clock, sees less than 5 ps of offset at slow. The lock band of that bench was centred on zero, so the offset alone used most of it.

**Cause.** Not fully shown. The detector's decision point in the loop lies well before ref at slow, and its own bench does not see it. We now measure the point in every settling run as the phase error that best separates the early decisions, with crossings read at half supply on the analog ref and fb nodes.

| corner | decision point (ps) | aperture (ps) | ref 10 to 90 % (ps) | fb 10 to 90 % (ps) |
|---|---|---|---|---|
| tt | +0.35 | 3.47 | 196 | 106 |
| slow | -17.21 | 2.50 | 197 | 124 |
| fast | +7.37 | 2.93 | 269 | 93 |

These are from the loop bench's settling runs (schematic, transistor receiver and detector, fitted oscillator). The whole transistor loop (`make loop-full`) puts the point at -3.5 ps at tt, -19.1 ps at slow and +6.2 ps at fast.

At slow we took the suspects apart on the settling run's waveforms and in variants of its deck of 20 to 40 cycles:

- Reading both crossings at 0.9 V instead of at half the 1.71 V supply moves the point by 0.8 ps.
- Reading fb as the crossing of fb - fbb, which takes in the divider's fb to fbb skew, moves it by 1.6 ps.
- The receiver's edge is no slower at slow than at tt. With the bbpd bench's own clock source (200 ps ramps behind 150 Ω) in place of the receiver, the point was -15.9 ps.
- With 30 ps fb and fbb edges, as in the bbpd bench, in place of the divider's measured edges, the point was -14.7 ps.
- A maximum step of 1 ps in place of 6.25 ps gave -17.9 ps against -18.2 ps.

None of these explains more than a few ps. The bbpd bench alternates lead and lag on every cycle, while in the loop the decisions come in runs of three to seven equal ones, so we also ran the bench's own sources at slow with a constant lead. fb leading by 6.9 ps at the pins gave early on all seven cycles and fb lagging by 13.1 ps gave late on all seven, so in the bench's setting the point lies after -6.9 ps and runs of equal decisions do not move it. With the same sources but 155 ps data ramps, close to the divider's 124 ps from 10 to 90 %, fb leading by 13.6 ps and by 20.6 ps both gave late on every cycle, so in the bench's setting the slower data edges move the point past -20.6 ps. The detector's data path is therefore very sensitive to the fb edge rate, which its bench does not exercise. In the settling run the same change of edge rate moved the point by only 2.5 ps, so which other difference between the two settings holds it near -17 ps is still open.

**Fix.** Every phase figure of the loop bench is now judged against the decision point measured at the corner: the lock band is centred on it, and early must match the side of it on which each error falls wherever the error lies outside the aperture. The model's detector offset is set from it. The offset itself stays in the design, and the detector's bench does not yet reproduce it.

**Later.** The settling run now drives copies of the divider's own fb and fbb drivers instead of ideal bridges, with their events trimmed so that the fbb skew is the held run's. Its decision point moved to -7.30 ps at tt and -23.08 ps at slow, where the ten transistor cycles' own decisions place it (doc/failures/loop-slow-step-recovery.md). The drivers' output impedance and edge shape, which the bridges lacked, account for the 5.4 ps between the settling run and the transistor cycles at slow. Why the detector's own bench, with 30 ps edges behind 300 Ω, sees about -1 ps is still open.
