# Loop logic

rioma_ctrl runs on ref, the squared reference, and steers the DCO's band and fine banks from the phase detector's early decision. fb clocks nothing but two Gray-coded edge counters, which ref samples through two-flop synchronisers. en resets the logic asynchronously. Because ref stops while the bias is down, the reset is released only after two ref edges, and the whole sequence starts again.

## Loop filter

The fine level is the integrator plus the proportional step, in unsigned 8.18 LSB. early is sampled on the falling edge of ref, so a decision reaches the banks one reference cycle after it is made, and the loop has two cycles of delay in all. early = 1 means that fb rose before ref, so the DCO is fast and the code rises (a rising code adds capacitance). The integrator saturates at both rails.

A first-order ΣΔ dithers the fraction onto the fine LSB. The integer code c drives c >> 4 thermometer units of sixteen varactors and the binary bits fine_b = c & 15.

| gear | β | α |
|---|---|---|
| acquisition | 32 LSB | 2 LSB |
| tracking | β·LSB time = 0.05 ps (about 1/25 LSB) | β/256 |
| ladder | β halves every 24 cycles | falls faster until α = β/256 |

## Registers

Sixteen words of 16 bits are written and read synchronously on ref. The register block has its own reset, so a preset survives en low.

| address | name | contents |
|---|---|---|
| 0 | CONTROL | bit 0 preset mode |
| 1 | BAND | preset band [3:0] |
| 2 | INTEGRAL | preset integer level [7:0] |
| 3 | FRACTION | top 16 of the 18 fraction bits |
| 4, 5 | BETA_LOW, BETA_HIGH | β [15:0], [23:16] in 2^-18 LSB |
| 6, 7 | ALPHA_LOW, ALPHA_HIGH | α [15:0], [23:16] in 2^-18 LSB |
| 14 | CODE | integrator integer part, fine code (read only) |
| 15 | STATUS | band, state, cal_fail, lock (read only) |

In preset mode the band, integrator and gains load at reset release and the loop closes at the third ref edge, which applies the decision of the second. The transistor loop bench starts this way.

## Start-up sequence

The sequencer is built as far as preset mode and the settle state. The units below are the design that the next logic is built to, and each is on the pending list until it stands.

- Settle for 64 cycles, then a 4-step binary band search with the fine code at mid-scale. Each step counts both edges of fb for 64 reference cycles, which resolves 25 MHz.
- Acquire, then walk the band. During start-up the band walks by one whenever the integrator settles more than 80 LSB from mid-scale, not only near a rail, so that about 47 LSB (19 MHz) of fine range remain on either side for the drift of a die that locks at one end of the temperature range and warms or cools to the other.
- Trim the gain with the loop held. The fine code is offset by 64 LSB toward mid-scale and the reference cycles between flips of early are counted. The trim ends on the flip where fb's rising edge crosses ref, restores the held code, and sets β so that β·LSB time equals the trim target.
- Acquire again for 32 cycles, run the gear ladder, then detect lock.
- cal_fail is raised on a walk off an end band, a walk that reverses the previous one, or a timeout of 4096 cycles.

## Lock detection

Lock is asserted after two successive 128-cycle windows in tracking in which the integrator moves by at most 1/8 LSB, early is high 25 to 75 % of the time, no run of equal decisions reaches 24, and the fb edge counters count 256 ± 2 rising and falling edges of fb. The count test is what catches a loop that tracks a reference it cannot follow: after a reference step from 97.5 to 102.5 MHz, early flips every ten cycles and the integrator barely moves, so only the count shows the output at the wrong frequency. Loss of lock, armed only after lock, is raised on 32 equal decisions in a row, an integrator rail, or a window count outside 256 ± 2, and it restarts the band search.
