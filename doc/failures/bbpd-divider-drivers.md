# Detector decides late once fb comes through the divider's drivers

**What failed.** With d and db driven through the divider's own output drivers, from inputs shaped like the second coupled pair, the bbpd bench found the decision point at +7.7 ps of fb's phase advance at tt and +27.6 ps at slow, and detector_sign counted 18 and 6 decisions of the wrong sign at 5 ps and more (extracted front end, commit af545ef). The bench with 30 ps sources through 300 Ω had put it within 1.25 ps of zero at every corner. The fast corner is met at -3.2 ps.

**Cause.** The decision follows d and db together. fb from the driver rises in about 110 ps from 10 to 90 % at tt (div bench), several times the former sources' edges, and fbb falls 8.2 ps before fb rises. Moving db's input alone by the pair's 3.9 ps moved the point from +3.9 to +7.7 ps at tt. The receiver's clock path and the trimmed data path that design review RR-4 describes then place the decision while the inputs are still moving. The loop bench's settling run, with copies of the same drivers, shows the same point within 0.7 ps at tt and 4.5 ps at slow, so the bench now measures what the loop sees.

**Fix.** Not made here: alike clock and data paths in the detector (RR-4) are the mend. The first stage of each ramp was widened from ±8 to ±40 ps so that the bench brackets the turning points and reports them, and no limit was changed.
