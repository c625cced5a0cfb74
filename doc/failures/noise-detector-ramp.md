# Detector ramp read early stuck high

**What failed.** A fine lead ramp across the detector's decision point read early high at every lead from -1.5 ps to +1.5 ps at tt, while a coarse ramp over the same leads turned between -1 ps and +1 ps.

**Cause.** Two effects added up. The first decision after the operating point follows the state in which the operating point leaves the output latch, not the inputs. The detector's decision also depends on the previous one. With fb lagging ref by 1.5 ps, the sense amplifier pulls outp down after an early = 0 decision but pulls outm to 0 V after an early = 1 decision, so early stays high. Once early is high it stays high until fb lags by about 2.0 ps, while a rising lead turns it high at about +1.1 ps (noise characterisation, tt, schematic). The unequal load that the latch's state puts on outp and outm through the gates they drive is a likely cause, which we have not checked.

**Fix.** Every ramp now opens with a cycle 8 ps away from the decision point, and the detector is measured with a climbing and a falling ramp. The offset is the mean of the two turning points, and the gap between them is reported as hysteresis, apart from the aperture, because it is memory and not a window of random decisions. The hysteresis itself belongs to the detector's design and is listed as an open item.
