# Divider at the crossing corners

**What failed.** At ff, 1.71 V and 125 °C the CML divider gave one output cycle every 1.0 to 1.7 input cycles. At ss, 1.71 V and -40 °C the CML stage divided correctly but the self-biased input inverter of tspc_div16 could not follow 1.6 GHz, so fb never toggled.

**Cause.** The bias current follows the corner from 12 µA (slow cold) to 32 µA (fast hot), so the 15:1 tail mirror gave 420 µA when hot. Each 2 µm clock device then needed about 0.45 V of overdrive, and the 0.55 V differential clock at the gates could not steer the tail fully, so track and hold fought. At the slow cold corner the input inverter of tspc_div16 had the same low gain at half supply as the buffer's first stage.

**Fix.** The tails mirror 10:1 (200 µA at tt) and the loads are 2.7 kΩ, which keeps the 0.55 V swing with a lower clock overdrive. The clock pair stays at 2 µm, so the load on the tank is unchanged. The tspc_div16 input inverters use low-threshold NMOS at 2/1 µm. The divider bench now gives a ratio of 32 at tt, slow, fast and both crossings, and divides 3.0 and 3.5 GHz at slow and fast.
