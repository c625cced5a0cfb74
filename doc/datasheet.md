# Rioma datasheet

Rioma is a 3.12 to 3.28 GHz bang-bang digital PLL on SKY130 for the transmit clock of a half-rate 6.4 Gb/s serializer. It multiplies a 97.5 to 102.5 MHz differential sine from the board by 32. A low-noise receiver squares the sine, a sense-amplifier flip-flop compares it with the LC DCO divided by 32, and logic at the reference rate steers the DCO's 4-bit MIM band bank and its 8-bit varactor bank. The logic calibrates the band by a frequency count and trims its proportional gain against the DCO's gain at the operating point, so the tracking bandwidth holds over process, supply and temperature. A first-order ΣΔ dithers the fine LSB.

## Features

- Output 3.12 to 3.28 GHz (N = 32), from a 97.5 to 102.5 MHz sine of 800 mVpp differential
- Calibrated cold start in at most 13.1 µs (model), with band search, gain trim and a gear ladder
- Tracking bandwidth 1.21 to 2.58 MHz with at most 0.77 dB of peaking at every corner (model)
- Lock regained after a phase hit or a DCO step, without a band search and never with cal_fail (model)
- Random jitter 0.197 ps rms, 10 kHz to 50 MHz, at the worst corner (estimate from device noise)
- Serializer clock of 50 ± 4 % duty, untrimmed, at tt, slow, fast and ss, 1.71 V, -40 °C, and every mismatch sample there (schematic)
- 15.1 mW of analog power at 1.8 V and 25 °C, plus the logic
- Preset mode, register access to every gain and code, lock and calibration-failure flags

The figures in this list come from the release run of commit b6a5401, whose sources the parameter table gives.

## Block diagram

```
 refp/refn --[rx]--ref--+--------------------------> clk  [rioma_ctrl]  reg_*
 100 MHz sine           +--> clk [bbpd] early ------>     en, lock, cal_fail
                               d ^   ^ db                 band[3:0]
            fb/fbb +-----------+   |        fb -->  fine_t[14:0], fine_b[3:0]
  [tspc_div16] <-- [cml_div2] <--+ |   ck_sd (DCO/8) --> [ΣΔ] |
                                 outp/outn <----------------- [dco] <- ib_dco
                 [coil] pi model |                              |
                                 +--> [obuf] --> ser_clk --> serializer clock entry
  [bias] en -> ib_rx, ib_dco, ib_div
```

| block | circuit | view in the results |
|---|---|---|
| rx | differential pair with active load and two-resistor common-mode feedback, current-mode differential to single, CMOS buffer | extracted (drawn with bbpd as the front end) |
| bbpd | sense-amplifier flip-flop with input buffers and trim capacitors | extracted |
| dco | complementary cross-coupled LC, 4-bit MIM band bank, fine bank of 15 thermometer and 4 binary MOS varactor units | schematic |
| coil | pi model with a Q of 10, outside any drawn block | schematic |
| cml_div2, tspc_div16 | CML divide-by-2, then a TSPC chain | schematic |
| obuf | CML to CMOS output buffer | schematic |
| bias | beta multiplier with start-up, three output currents | schematic |
| rioma_ctrl | loop logic, SystemVerilog | model (logic bench), placed and routed by the kit's OpenROAD flow |

## Pins

| pin | type | direction | range | function |
|---|---|---|---|---|
| vdd | supply | in | 1.71 to 1.89 V | analog and logic supply |
| vss | ground | in | 0 V | |
| refp, refn | analog | in | 800 mVpp differential, AC-coupled | reference sine, 97.5 to 102.5 MHz; 100 Ω differential termination on chip, pins self-biased at vdd/2 |
| ser_clk | digital | out | 0 to vdd | serializer clock, 3.12 to 3.28 GHz, drives a clkinv_16 clock entry |
| en | digital | in | 0 to vdd | high enables the bias and releases the logic; low turns the bias off and resets everything but the registers |
| reg_reset_n | digital | in | 0 to vdd | asynchronous reset of the register block, active low |
| reg_we, reg_addr[3:0], reg_wdata[15:0] | digital | in | 0 to vdd | register write, synchronous to ref |
| reg_rdata[15:0] | digital | out | 0 to vdd | registered read of reg_addr |
| lock | digital | out | 0 to vdd | lock detected, never high with cal_fail |
| cal_fail | digital | out | 0 to vdd | calibration failed, held until en falls |

The logic's inner ports (band, fine_t, fine_b, early, ref, fb, ck_sd) run between the analog top (circuits/rioma_top.spice) and rioma_ctrl and are not pins of the IP.

## Default conditions

Unless a row says otherwise: tt process, vdd = 1.8 V, 25 °C, reference 100 MHz, 800 mVpp differential sine through 50 Ω a side, ser_clk loaded by a clkinv_16 with 60 fF behind 20 fF of wire, en high, registers at reset. The corners are tt (1.8 V, 25 °C), slow (ss, 1.71 V, 125 °C, resistors and capacitors high) and fast (ff, 1.89 V, -40 °C, resistors and capacitors low).

## Modes

| mode | entered by | what happens |
|---|---|---|
| calibrated start | en rises with CONTROL bit 0 clear | 64 cycles of settling, binary band search by fb count at code 72, acquisition with a pull-in gear, gain trim, reacquisition, a gear ladder and tracking with lock detection |
| preset | en rises with CONTROL bit 0 set | the loop closes at once from the preset band, level, fraction, β and α of words 1 to 7, with no search or trim and no lock detection |
| bias off | en low | bias currents off, the logic held in reset, registers kept; not a low-power state, as the self-biased buffer stages keep drawing milliamperes |

In tracking the band steps by one when the integrator comes within 32 LSB of a rail, so the loop follows a slow temperature drift. A run of 32 equal decisions after lock, as a phase hit or a DCO step gives, drops lock into a return gear of β = 1 LSB and α = 1/8 LSB and the ladder. When that cannot take the disturbance up, the loop acquires again in its band. A window count of fb edges outside 256 ± 2, or a rail that no band step relieves, restarts the band search. A code override (OVERRIDE bit 1) holds the banks at its code and the sequence where it stands, and lock drops. On its release the loop acquires again from that code in its band, with the trim, the ladder and tracking after it, and the loop locks again at most 12.0 µs after a release in tracking at tt, slow and fast and at most 12.3 µs after one in a start-up state at tt, the worst of 12 release phases each (model, make override-sweep on the logic of commit a8c7781). cal_fail never rises after lock, except when a code override's release is followed by 4096 cycles without lock. doc/logic.md describes the sequence cycle by cycle.

## Registers

Sixteen 16-bit words, written on ref with reg_we high, read through reg_rdata one cycle after reg_addr.

| address | name | contents | reset |
|---|---|---|---|
| 0 | CONTROL | bit 0 preset mode | 0 |
| 1 | BAND | preset band [3:0] | 8 |
| 2 | INTEGRAL | preset integer level [7:0], also the start of acquisition under a band override | 128 |
| 3 | FRACTION | top 16 of the 18 fraction bits | 0 |
| 4, 5 | BETA_LOW, BETA_HIGH | preset β [15:0], [23:16] in 2^-18 LSB | 32 LSB |
| 6, 7 | ALPHA_LOW, ALPHA_HIGH | preset α [15:0], [20:16] in 2^-18 LSB | 2 LSB |
| 8 | TRIM | tracking β per cycle of the trim count, 2^-18 LSB | 280 |
| 9 | LOCK | [5:0] run that spoils a window, [11:6] run that loses lock, [15:12] edge tolerance | 24, 32, 2 |
| 10 | OVERRIDE | bit 0 band override, bit 1 code override, [7:4] band, [15:8] fine code | 0 |
| 11 | GEAR | bit 0 the ladder ends at the preset gains, [15:4] BAND_STEP in 1/256 LSB a trim count | 0, 379 |
| 12 | TRIM_COUNT | trim count n [9:0], read only | |
| 13 | TRACK_BETA | trimmed β [23:8] in 2^-10 LSB, read only | |
| 14 | CODE | integrator integer part [15:8], fine code [7:0], read only | |
| 15 | STATUS | state [11:8], band [7:4], cal_fail bit 1, lock bit 0, read only | |

## Parameters

Minimum and maximum are the least and greatest figure over the tt, slow and fast corners, and typical is tt. The source column says where each figure comes from: the model (rioma_ctrl around the real-number plant, with block parameters simulated at the corner), the extracted front end, the schematic, or the transistor loop (schematic blocks with the extracted front end, ten reference cycles after the split run's settling). Random jitter and phase noise are estimates from simulated sensitivities and device noise. Figures are from the release run of commit b6a5401 (`signoff run --release` in a clean clone), unless the row names another run.

| parameter | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|
| output frequency reached, lowest | 2.786 | 2.921 | 3.044 | GHz | at most 3.12 | schematic, dco bench |
| output frequency reached, highest | 3.382 | 3.554 | 3.705 | GHz | at least 3.28 | schematic, dco bench |
| overlap of adjacent bands | 37.3 | 58.2 | 69.4 | % of a band | at least 20 | schematic, dco bench |
| fine LSB in band 7 | 0.258 | 0.365 | 0.485 | MHz | | schematic, dco bench |
| band step | 36.0 | 37.1 | 37.4 | MHz | | schematic, dco bench |
| lock from en | 12.53 | 12.71 | 13.03 | µs | at most 20 | model |
| tracking bandwidth, worst fraction, 0.25 ps tone | 1.21 | 1.66 to 2.20 | 2.58 | MHz | 1 to 3 | model |
| jitter peaking, worst fraction | 0.60 | 0.60 | 0.77 | dB | at most 1 | model |
| random jitter, 10 kHz to 50 MHz | 0.142 | 0.156 | 0.197 | ps rms | at most 2.0 (stretch 1.5) | model, noise budget, estimate |
| limit-cycle jitter, noiseless, worst fraction | 1.19 | 1.48 | 1.73 | ps pp | at most 4 (stretch 2) | model |
| receiver additive jitter, 800 mVpp | 147.1 | 187.3 | 260.7 | fs rms | at most 400 | extracted, rx bench, estimate |
| detector decision point, fb's lead, through the divider's drivers | -3.15 | +7.7 | +27.55 | ps | | extracted, bbpd bench |
| detector hysteresis | 0 | 0 | 0.2 | ps | | extracted, bbpd bench |
| serializer clock duty, nominal | 48.90 | 50.60 | 52.38 | % | 46 to 54 | schematic, obuf bench at commit afb1272 |
| serializer clock duty, 20 mismatch samples a corner | 48.44 | | 52.99 | % | 46 to 54 | schematic, obuf bench at commit afb1272 |
| serializer clock duty, ss, 1.71 V, -40 °C, 0.44 Vpp tank, 20 mismatch samples | 46.88 | | 48.87 | % | 46 to 54 | schematic, obuf bench at commit afb1272 |
| DCO phase noise at 1 MHz | | -123 | | dBc/Hz | | schematic, noise characterisation at tt (doc/noise.md), estimate |
| power, every analog block, locked | 14.08 | 15.18 | 17.70 | mW | at most 50 at tt | transistor loop |
| DCO cycles in each reference cycle | 32 | 32 | 32 | | exactly 32 | transistor loop, div bench |
| settling time, model against transistors | 1.5 | 6.3 | 8.0 | % | at most 20 | transistor loop and model |
| logic cells | | 5,183 | | | | routed logic, typical Liberty, CI run of a8c7781 (3,902 in Yosys's generic synthesis) |
| logic setup slack, worst of the slow and fast views and the three clocks, 5 % derate | +0.044 | | | ns | at least 0 | routed logic, CI run of a8c7781 |
| logic hold slack, worst of the slow and fast views and the three clocks, 5 % derate | +0.109 | | | ns | at least 0 | routed logic, CI run of a8c7781 |

The power limit holds at tt only.

## Power at tt

| block | power (mW) | source |
|---|---|---|
| front end (rx and bbpd) | 5.70 | extracted, rx bench |
| dco, most over all codes | 5.87 | schematic, dco bench |
| cml_div2 and tspc_div16, ck_sd buffer included | 1.25 | schematic, div bench |
| obuf with the serializer clock entry | 3.62 | schematic, obuf bench at commit afb1272 |
| bias | 0.18 | schematic, bias bench at tt (signoff sim at commit 956fa0e) |
| rioma_ctrl | 6.97 | routed logic, typical Liberty, simulated activity, worst of four references near 100 MHz, CI run of a8c7781 (doc/flow.md); 11.8 vectorless |
| whole analog loop, locked | 15.18 | transistor loop |
| the IP with the logic | 22.2 | transistor loop and routed logic |

The block figures come from separate benches with their own loads, so they do not add up exactly to the loop's figure. With en low the bias draws 46 pA (the same bias bench run), but en low is not a low-power state: the stages biased by their own feedback resistors keep drawing current, and rioma_top at its operating point with en low draws 3.28 mA at tt, 8.99 mA at ff, 1.89 V, 125 °C and 0.49 mA at ss, 1.71 V, -40 °C (schematic operating point of rioma_top and the clock entry with en low, every code pin low and both board pins at 0.9 V through 50 Ω, on the circuits of commit 350e156). The same run with the output buffer of commit 3e85388 gives 2.99, 8.43 and 0.47 mA.

## Plots

| plot | content |
|---|---|
| doc/plots/dco_tuning_tt.png | DCO frequency against fine code for every band at tt (schematic) |
| doc/plots/lock_tt.png | the loop's settling run at tt (split run, behavioural oscillator and dividers) |
| doc/plots/phase_noise_tt.png | phase noise by source at tt (estimate from device noise) |
| doc/plots/frontend_layout.png | the drawn front end |
| doc/plots/logic_layout.png | rioma_ctrl placed and routed by the kit's OpenROAD flow |

## Known limits

Each open item stands in signoff/pending with its best figure. The ones that a user sees:

- The logic's power at tt is 6.97 mW at the worst of four references near 100 MHz (routed logic, simulated activity, CI run of a8c7781), over the plan's 5 mW, since the ΣΔ's second stage runs at DCO/8.
- Driven through the divider's own drivers the detector decides at +7.7 ps of fb's lead at tt and +27.6 ps at slow (extracted front end, bbpd bench), so the loop locks with that static phase between ref and fb, which the serializer clock does not see, and 5 ps leads give decisions of the wrong sign.
- The fine code dithered at ck_sd's rate runs 0.7 to 1.8 LSB fast of its static mean where a thermometer unit swaps with the binary bits (schematic, dco bench).
- After lock, a DCO step of 30 LSB or more, or a reference step of 0.07 % or more, slips cycles before the loop acquires again in its band, and lock returns only after 11 to 24 µs (model, logic bench).
- The DCO runs 116 to 171 MHz lower at 125 °C than at -40 °C at one code (schematic, dco bench runs in doc/failures/dco-temperature-drift.md), more than a band's fine range. The tracking band walk holds lock for a slow temperature drift, and a drift across the whole range within 40 µs loses lock.
- The detector's decision point moves with the shape of fb's edges, from about -1 ps with a bench source to -23 ps at slow with the divider's own edges (extracted front end, CI run of bbaa737), and to +40 ps at the slow and cold crossing (make crossings at commit 1a15ade). A static decision point sets only the phase between ref and fb in lock, which the serializer clock does not see. The loop and model benches were not run at the crossings.
- At the slow and cold crossing (ss, 1.71 V, -40 °C) the DCO swings 0.6 to 0.7 Vpp (schematic, make crossings at commit 1a15ade), half its design window, because the bias current falls to 12 µA. The dividers and the output buffer work there, and the phase noise at that swing has not been estimated.
- The front end draws 6.80 mW at fast (extracted, CI run of bbaa737) and 7.37 mW at fast and hot (make crossings at commit 1a15ade), over its 5 mW budget.
