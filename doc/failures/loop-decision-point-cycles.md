# Ten transistor cycles judged against the settling run's decision point

**What failed.** After the detector lost its decision memory, the loop bench in the CI run of commit 0a31304 gave locked = 0 at tt and slow. At tt the last of the ten transistor cycles had fb 2.08 ps ahead of ref with early low, against a decision point of -1.78 ps and an aperture of 0.18 ps taken from the settling run. At slow the first cycle had fb 21.59 ps ahead with early low, against -17.38 ps. Every other check passed.

**Cause.** The detector's decision point moves with the shape of fb's edges. The settling run drives fb and fbb from the behavioural divider through dac_bridges with linear ramps, while the ten cycles see the TSPC divider's own edges. From the ten cycles' own decisions the point lies at -2.45 ps at tt and -21.76 ps at slow, 0.7 and 4.4 ps from the settling run's. With the old detector's 2.5 to 3.5 ps window of remembered decisions this went unseen, and the new detector decides within 0.1 to 0.2 ps.

**Fix.** The ten cycles are judged against the threshold that their own decisions give, searched within the lock band of the settling run's point, with early required to be 1 below it. A run with early inverted, or with its decisions split at a point outside the lock band, still fails. The ten cycles now also start at least 2 ps clear of the settling run's point. The loop bench then gives locked = 1 at tt, slow and fast. How far the decision point moves with the fb edge rate is on the pending list (detector_threshold).
