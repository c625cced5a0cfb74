# Serializer clock duty under mismatch at the slow corner run cold

## What failed

At ss, 1.71 V, -40 °C the DCO swings 0.44 to 0.71 Vpp. With a 0.44 Vpp tank and 20 fixed-seed mismatch samples the serializer clock's duty fell to 44.30 %, and 9 samples lay below 46 % (row duty_cold_mismatch, obuf bench, schematic, commit 3e85388). Nominal devices gave 45.97 %. With the DCO's own tank (rioma_synth with the bias block, band 4 code 129 and band 8 code 108, 40 ns runs, duty over 30 to 40 ns) nominal devices gave 47.44 and 47.49 %, and mismatch samples down to 44.14 %.

The rows passed before because the obuf bench drives 1.2 Vpp in its mismatch samples, and duty_cold_swing runs 0.6 Vpp with nominal devices (47.15 %).

## Cause

The second stage is a self-biased inverter with a low-threshold pull-down. At that corner it sits at about 0.71 V against a mid-supply of 0.855 V and swings only 1.36 Vpp with slow edges. The third stage was DC-coupled and all regular devices, so it tripped higher than the second stage's bias point, and drive_p's duty moved with the swing (49.5 % at 1.2 Vpp, 51.2 % at 0.44 Vpp). The output stage's high-threshold pull-up turned drive_p's slower edges into a further 2.8 points. The third stage's trip point against the second stage's bias point, both under mismatch, gave a spread of 2.8 points over the samples.

## Attempts

Nominal obuf bench at ss, 1.71 V, -40 °C with 0.44 Vpp unless named:

| change | result |
|---|---|
| third stage pull-down all low-threshold | 51.23 %, but 54.77 % at slow (125 °C) |
| second stage 1.5 times wider | 45.47 % |
| second stage pull-down regular | no serializer clock |
| third and output stages 1.5 times wider | no serializer clock |
| third stage AC-coupled and self-biased | spread over 20 samples 0.9 points, but the centre moved 6 points at this corner and 1.5 at fast, beyond what the output stage can re-balance without the entry's output leaving 46 % |
| grids of 45 and 27 sizings of the third stage's low-threshold pull-down share, its high-threshold pull-up share and the output stage | the sizing below |

## Fix

- Third stage pull-down: 3 µm low-threshold and 1 µm regular, so it trips on the second stage's bias point.
- Third stage pull-up: 2 of its 9 µm high-threshold, which lowers the trip point when cold, where the second stage's bias point falls.
- Output stage: one regular 18 µm pull-up and a 6 µm pull-down, so that ser_clk and the entry's output both stay near 50 % from hot to cold.

The first two stages, and with them the tank's load, are unchanged.

| case (obuf bench, schematic, commit afb1272) | before | after |
|---|---|---|
| duty_cold_mismatch, 0.44 Vpp, 20 samples | 44.30 to 47.09 %, standard deviation 0.77 | 46.88 to 48.87 %, standard deviation 0.49 |
| the same samples read over 30 to 40.6 ns in place of 7 to 10.6 ns | 44.50 to 47.36 %, standard deviation 0.76 | 47.15 to 49.04 %, standard deviation 0.48 |
| the same corner with 1.05 Vpp, the most the DCO gave there, 20 samples | | 46.89 to 49.07 % |
| duty_mismatch at tt, slow, fast | 47.99 to 52.83 % | 48.44 to 52.99 % |
| duty at tt, slow, fast | 49.61, 52.30, 48.38 % | 50.60, 52.38, 48.90 % |
| duty_cold_swing, 0.6 Vpp | 47.15 % | 48.53 % |
| power at tt | 3.57 mW | 3.62 mW |

At this corner the buffer's self-bias has not settled within the bench's window: ser_clk's high time in sample 11 moves from 158 to 141 to 150 ps between 7 and 10.3 ns, where at tt it holds at 158.2 ps from 4 ns on. The longer runs above (the bench's decks of both commits with the transient at 40.6 ns) read the settled duty, which is 0.3 points better than the row's figure after the mend.

With the DCO's own tank (the run above, seeds 1 to 20) the worst of ser_clk and the entry's output is 46.91 % at band 4 and 46.95 % at band 8 over 18 samples. The other two runs are void and give no figure: seed 14 stopped on a time step in the DCO's varactors, and in seed 17 the operating point that starts the transient put the bias block's resistor node at 7·10^7 V, so the bias gave 0.15 µA and the tank did not run. The bias bench, which ramps the supply, starts in all 20 samples at that corner (9.66 to 12.66 µA into ib_dco).
