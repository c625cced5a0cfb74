# Extracted detector never decided

**What failed.** With the front end simulated from its extraction, the bbpd bench at tt saw early stuck high for every phase advance of fb from -80 to +30 ps and stopped with "a ramp never changes the decision". The clock path from ref to ck took 280 ps against 73 ps in the schematic, the data path from fb to dp 268 ps against 105 ps, and ref itself crossed 134 ps late.

**Cause.** The first floorplan gave every net a vertical m3 trunk in a side channel, and a net used on both halves of a cell was joined by an m2 link below the core, so its two trunks ran the full height of the cell. The detector's internal nets carried 10 to 70 fF of wiring where the schematic has a few fF of device capacitance. The sense amplifier then regenerates so slowly that a data edge arriving well after the clock still wins. On the schematic at tt, 10 fF more on each of outm and outp moves the detector's turning point by about -22 ps, 10 fF more on ck by about -17 ps, and 5 fF more on each of s, x1 and x2 by about -12 ps.

**Fix.**
- The detector's rows follow its signal, from the data buffers through the clock buffer and the sense amplifier to the NOR latch and the output, and the band changes between NMOS and PMOS wherever the next stage's gates are on the other type. Rows of one band abut and bands are 1.5 um apart.
- Nets of both halves (ck, ckb, s, outm, outp, set, reset, q, qb) run in columns on the centre line, with twins in mirrored places. Where a bar from one half crosses the centre at the height of a bar from the other, one of them climbs to m4, on alternate sides from one crossing to the next.
- Nets of one half share columns in the outer channels wherever their extents lie apart, and every trunk ends at its own rows. Twins get the union of their mirrored extents, so both halves of a pair carry equal trunks.
- The trim capacitors no longer set the core width, and the detector is raised until its clock trunk faces the receiver's output trunk, which a short m4 run across the gap joins. The fb, fbb and early ports sit on their own trunks.
- In the receiver the output buffer's feedback resistor and capacitor moved between the NMOS and PMOS bands, and nets of both halves are joined by an m4 link at one of their own bars instead of below the core.

## Results

Wiring capacitance in fF (sum of the Cw entries on each net, `python3 layout/net_capacitance.py`), extracted layout. Before is the first floorplan with the receiver's new sizes (commit af6e910), after is commit 95bb859.

| Net | Before | After | Target |
|---|---|---|---|
| outm, outp | 62.4, 62.3 | 10.6, 10.1 | 6 |
| x1, x2 | 18.1, 17.7 | 3.8, 3.8 | 6 |
| s | 31.8 | 5.1 | 6 |
| set, reset | 56.7, 56.9 | 8.2, 8.2 | 6 |
| q, qb | 71.4, 72.5 | 11.8, 12.0 | 6 |
| ck, ckb | 56.5, 44.3 | 12.6, 7.2 | 6 |
| dp, dn | 16.7, 16.6 | 6.4, 6.2 | 6 |
| dpb, dnb | 27.9, 27.8 | 9.6, 9.6 | 6 |
| idle, qtop, qbtop | 14.4, 9.8, 9.6 | 2.4, 2.2, 2.3 | 6 |
| early | 24.2 | 2.9 | 8 |
| ref | 109.1 | 82.0 | 25 |
| n3 | 77.1 | 69.8 | 15 |
| n1, n2 | 188.3, 207.6 (9.3 %) | 188.9, 191.7 (1.4 %) | within 5 % |

Every mirrored pair of the detector is within 4.8 % (outm and outp). About 51 fF of ref and 34 fF of n3 lie inside the output buffer's own devices (the contact columns and gates of 9 fingers of 26 um and of 4 um, from Magic's extraction of the two device cells alone), so those two targets cannot be met at the present buffer size. The detector's ck, outm, outp, q, qb, set, reset, dp, dpb and dnb stay above their targets. In this floorplan every terminal still reaches its net through a bar to a trunk, and ck alone spans seven rows, from the clock buffer to the precharge devices.

Timing, from transients of the bbpd bench's deck with its phase ramp widened to 5 ps steps (ngspice run directly, extracted front end of commit 95bb859 against the schematic). The turning point is the phase advance of fb over ref at the pins, between the last one that gives early low and the first that gives it high.

| Figure | Schematic | Before | After |
|---|---|---|---|
| ref to ck at tt (ps) | 68 | 280 | 107 |
| fb pin to dp at tt (ps) | 107 | 268 | 167 |
| ref crossing at tt, late by (ps) | 0 | 134 | 112 |
| turning point at tt (ps) | +0.8 to +5.8 | below -80 | -17.8 to -12.8 |
| turning point at slow (ps) | +3.8 to +8.9 | | -25.7 to -20.7 |
| turning point at fast (ps) | +1.7 to +3.7 | | -11.7 to -6.7 |

The detector now decides, but its turning point sits 12 to 30 ps from the schematic's, outside the ±5 ps that the detector_sign row tests. `signoff sim signoff/rioma.toml bbpd --corner tt` on this extraction still stops with "a ramp never changes the decision", because its ramps reach only 12 ps behind ref. The data path's trim capacitors, sized for the schematic, must be re-centred for the extracted loads. In the same deck, with the extracted front end and only the two trim capacitors changed:

| Trim (w = l) | slow | tt | fast |
|---|---|---|---|
| 3.31 um (schematic) | -25.7 to -20.7 ps | -17.8 to -12.8 ps | -11.7 to -6.7 ps |
| 3.6 um | -5.7 to -2.7 ps | -2.8 to +0.2 ps | -1.7 to +1.3 ps |
| 3.85 um | +9.3 to +14.3 ps | +7.2 to +12.2 ps | +5.3 to +8.3 ps |

These are single runs without mismatch, and no bbpd bench run with a changed trim was made.

The trim capacitors were then set to 3.65 um (doc/failures/bbpd-extracted-offset.md).
