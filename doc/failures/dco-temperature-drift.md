# DCO drift over the temperature range

**What failed.** The dco bench at tt and 1.8 V, run at -40 °C and at 125 °C for the tables of the logic bench, shows the oscillator 116 to 171 MHz lower when hot at the same band and fine code (126 to 156 MHz in band 7). A band's fine range is about 95 MHz at 25 °C and 82 MHz at 125 °C, so a die locked at one end of the temperature range cannot reach the other end within its band, whatever the start-up leaves. The plan's band walk during start-up assumed a drift of under 47 LSB (about 19 MHz); the measured drift is about 390 LSB.

**Cause.** Two parts, from four short runs of the loop's DCO deck at band 7, fine 128 (tt, 1.8 V):

| run | ib_dco (µA) | frequency (GHz) | swing (Vpp) |
|---|---|---|---|
| -40 °C, bias block | 16.6 | 3.2707 | 1.27 |
| 125 °C, bias block | 31.1 | 3.1301 | 1.73 |
| -40 °C, 23 µA forced | 23 | 3.2534 | 1.68 |
| 125 °C, 23 µA forced | 23 | 3.1507 | 1.37 |

With the same tail current the drift is 103 MHz, so about three quarters is the tank's own capacitance moving with temperature (the MOS varactors and the device capacitances of the pairs and loads). The rest, about 37 MHz, follows the beta multiplier's current, which nearly doubles from cold to hot and changes the swing and with it the varactors' mean capacitance.

**Fix.** Not made yet. The drift needs a tank with less temperature-dependent capacitance or a tail current that holds the swing, and the tracking band walk at a rail must carry the integrator across a band without losing lock. The case of the logic bench that drifts from the -40 °C table to the 125 °C table stays in, and its result is on the pending list.
