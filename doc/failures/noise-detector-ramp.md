# Detector ramp read a decision that the latch never made

**What failed.** A fine lead ramp across the detector's decision point read early high at every lead from -1.5 ps to +1.5 ps at tt, while a coarse ramp over the same leads turned between -1 ps and +1 ps.

**Cause.** Two effects added up. The first decision after the operating point follows the state in which the operating point leaves the output latch, not the inputs. The latch also holds its state through weak decisions. For fb lagging ref by a few picoseconds the sense amplifier pulls outp only to 0.6 to 0.8 V, while outm falls to 0 V on the opposite decision, and the weak side does not always reset the NAND latch. Once early is high, it stays high until fb lags by about 2.6 ps, while a rising lead turns it high at +0.9 ps (detector ramp, tt, schematic).

**Fix.** Every ramp now opens with a cycle 8 ps away from the decision point, and the detector is measured with a climbing and a falling ramp. The offset is the mean of the two turning points, and the gap between them is reported as hysteresis and counted in the aperture. The hysteresis itself belongs to the detector's design and is listed as an open item.
