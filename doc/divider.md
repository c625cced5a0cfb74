# Dividers

The tank drives cml_div2, a CML master-slave divide-by-2, whose 1.6 GHz outputs reach tspc_div16 through 10 fF of wire each. tspc_div16 squares them in a self-biased CML-to-CMOS stage, divides by 16 in four ripple TSPC stages and splits the last stage's output into fb and fbb through two coupled inverter pairs and two output drivers. fb is exactly 32 oscillator cycles long and close to 50 % duty. The second TSPC stage's output (clock3, DCO/8, about 400 MHz) also leaves the block as ck_sd, the clock of the ΣΔ's second stage, through a buffer of its own.

| port | direction | function |
|---|---|---|
| inp, inn | in | cml_div2's outputs, AC coupled through 50 fF MIM |
| fb, fbb | out | divided clock and its complement, to the detector and the edge counter |
| ck_sd | out | DCO/8, to the ΣΔ's clock tree |
| vdd, vss | | supply |

## Sigma-delta clock

ck_sd is clock3 through two inverters. The first is minimum size (0.42/0.42 µm), because its gate is the only load that ck_sd adds to the divider's own stages. The second (4/2 µm) drives the clock tree's first cell with 10 to 90 % edges of 98 to 149 ps over the corners. Every deck loads ck_sd as the clock tree will: a 30 fF wire estimate and the input of sky130_fd_sc_hd__clkbuf_8, the largest cell that the flow's clock tree uses. rioma_top holds the wire estimate, as it does for fb and fbb. The div bench and the loop deck add the kit cell on a supply of their own, so that the analog power figures leave out the logic. The dco bench writes the cell as its merged devices, in the way that it writes the serializer clock entry.

The added gate slows clock3 and with it every later edge, so the tank-to-fb delay grows by 9.2 ps at tt (1.2 %). fb's duty and its skew against fbb move by less than 0.02 ps, and the divider's power rises by 0.06 to 0.07 mW, which is the buffer and its load.

## Output drivers

fb and fbb each leave through one instance of tspc_div16_driver (an inverter of 3/1.5 µm), which is a subcircuit of its own so that benches can drive the detector through exactly these devices. The loop bench's settling run copies both instances from the netlist, and the bbpd bench instantiates the cell.

| port | direction | function |
|---|---|---|
| in | in | a node of the second coupled pair |
| out | out | fb or fbb |
| vdd, vss | | supply |

## Div bench

benches/div.sp drives cml_div2 from a 1.2 Vpp differential sine through 100 Ω a side at 3.12 and 3.28 GHz, with ib_div from the bias block. fb and fbb carry 20 fF of wire, a 2/0.15 µm gate as the detector's input, and fb the counter's sky130_fd_sc_hd__clkbuf_2. ck_sd carries 30 fF and a clkbuf_8. The counter's and the ΣΔ's kit cells have their own supply, so power_mw is the power of cml_div2 and tspc_div16 alone. Each figure is the worst of the two frequencies.

| figure | meaning | row |
|---|---|---|
| ratio | tank cycles in each of two fb cycles | divide_ratio (exactly 32) |
| fb_duty_pct | fb's high time over two cycles | |
| skew_ps | fbb's crossing against fb's, the larger of both edges | |
| delay_ps | tank crossing to fb's rising crossing, traced stage by stage | |
| power_mw | vsupply over two fb cycles | divider_power (at most 2 mW) |
| ck_sd_ratio | tank cycles in each of the four ck_sd cycles of one fb cycle | sd_clock_ratio (exactly 8) |
| ck_sd_duty_pct | ck_sd's high time over those four cycles | |
| ck_sd_edge_ps | slower of ck_sd's 10 to 90 % rise and fall at the clkbuf_8 input | |
| pair_rise_ps, pair_fall_ps | slowest 10 to 90 % rise and fall of the second coupled pair | |
| pair_skew_ps | second_comp's rise after second_true's fall, at fb's rising edge | |

The delay is traced back from fb through second_true, divided, clock4, clock3, clock2, clock1, cml_div2's output and the tank, taking at each node its last crossing before the next node's edge. Each stage therefore has to switch within half a period of its input, which holds with a wide margin (the slowest stage takes 138 ps at tt). The 2 mW row holds the two dividers together to tspc_div16's own budget, which is stricter than the plan's sum for the pair.

## Results

Before is the divider of commit e40ecc5, simulated with this bench less its ck_sd lines. After is commit af545ef. Both are `signoff sim signoff/rioma.toml div --corner CORNER` on the schematic.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| ratio | 32 | 32 | 32 | 32 | 32 | 32 |
| fb duty (%) | 49.511 | 49.512 | 49.375 | 49.376 | 49.588 | 49.588 |
| skew (ps) | -7.71 | -7.69 | -3.74 | -3.74 | -8.09 | -8.11 |
| delay, tank to fb (ps) | 757.5 | 766.7 | 1004.8 | 1016.2 | 582.8 | 590.5 |
| power (mW) | 1.186 | 1.249 | 1.177 | 1.235 | 1.313 | 1.383 |
| ck_sd ratio | | 8 | | 8 | | 8 |
| ck_sd duty (%) | | 51.21 | | 51.54 | | 50.63 |
| ck_sd edge (ps) | | 117.9 | | 149.3 | | 97.8 |
| pair rise (ps) | 68.87 | 68.87 | 84.36 | 84.36 | 59.71 | 59.71 |
| pair fall (ps) | 49.19 | 49.19 | 71.05 | 71.00 | 38.06 | 38.02 |
| pair skew (ps) | | 3.92 | | -1.54 | | 6.94 |

With the counter's clkbuf_2 still on the dividers' supply, the bench of commit e40ecc5 gave 1.187 mW at tt, so the cell's own share is below 0.002 mW. The bench took 20, 18 and 21 s of CPU at tt, slow and fast, and the bench of commit e40ecc5 took 21 s at tt (GNU time of `signoff sim` and its ngspice).

## Detector through the divider's drivers

The bbpd bench drives the detector's d and db through two tspc_div16_driver instances on a supply of their own, loaded by the 20 fF wire estimates of rioma_top and the extracted front end. Each driver's input comes from a PWL source through 1 kΩ, standing for the second coupled pair. Its ramps reproduce the pair's 10 to 90 % times at tt (69 ps rising, 49 ps falling), and db's input switches 3.9 ps after d's, the pair's skew at tt. The timing run measures the delay from the source to the d pin, so the ramp's phase advances are still defined at the detector's d pin. The tt edges serve at every corner.

At tt the driver inputs show 68.4 ps and 49.7 ps, and fbb crosses 8.2 ps before fb at the pins, against 7.7 ps in the div bench. In a run of this bench at tt without the pair's skew, the pins were 12.1 ps apart and the decision point lay at +3.9 ps, so the point follows the timing of db as closely as that of d.

The decision point moves by up to 29 ps from the bench's former 30 ps sources through 300 Ω, so the first stage of each ramp now runs from -40 to +40 ps of phase advance, opened by 15 cycles at -48 ps. The two cycles that time early's delay are at ±52 ps, which makes clk_to_q_ps a figure at larger overdrive than before. The fine stage is unchanged.

Before is the bench of commit e40ecc5 and after is commit af545ef, each `signoff sim signoff/rioma.toml bbpd --corner CORNER` with the extracted front end and the bias block and drivers as schematics.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| offset_ps, decision point (ps of phase advance) | -1.00 | +7.70 | -1.25 | +27.55 | -1.25 | -3.15 |
| hysteresis_ps (row within ±0.3) | 0.10 | 0.00 | 0.00 | 0.00 | 0.00 | 0.20 |
| sign_errors (row 0) | 0 | 18 | 0 | 6 | 0 | 0 |
| wrong_lead_ps, largest advance decided wrongly | 1.0 | 7.4 | 1.1 | 24.0 | 1.1 | 3.1 |
| clk_to_q_ps | 729.8 | 613.4 | 1201.8 | 960.0 | 530.4 | 475.0 |
| power_mw, front end | 5.673 | 5.663 | 5.132 | 5.115 | 6.780 | 6.774 |
| pin_skew_ps, fbb against fb | | -8.21 | | +2.29 | | -11.73 |

The loop bench's settling run, with copies of the same drivers, put the decision point at fb − ref of -7.01, -23.08 and +1.68 ps at tt, slow and fast (release run of commit b6a5401), which is 7.01, 23.08 and -1.68 ps of phase advance. The bench now agrees with the loop within 0.7 ps at tt, 4.5 ps at slow and 1.5 ps at fast, where it disagreed by 8.0 ps at tt and 24.3 ps at slow. detector_sign is missed at tt and slow, because fb must lead ref by 7.7 ps and 27.6 ps before early rises. The failure note "Detector decides late once fb comes through the divider's drivers" gives the cause. The hysteresis row is met at every corner.

The wider first stage adds 12 reference cycles to the bench's 85. The bench took 129, 124 and 109 s of CPU at tt, slow and fast against 136, 134 and 124 s before, both measured with GNU time while other runs shared the machine, so the change is within the spread between runs.
