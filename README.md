# Rioma

Rioma is a 3.2 GHz bang-bang digital PLL on SKY130 for 1.8 V ± 5 % and -40 to 125 °C. It is the transmit clock of a half-rate 6.4 Gb/s serializer. A low-noise receiver squares the 100 MHz differential board sine, a sense-amplifier flip-flop compares it with the LC DCO divided by 32, and logic at the reference rate steers the DCO's MIM and varactor banks.

```
 refp/refn --[rx]--ref--+--------------------------> clk  [rioma_ctrl]  regs
 100 MHz sine           +--> clk [bbpd] early ------>     en (async reset)
                               d ^   ^ db                 band[3:0]
            fb/fbb +-----------+   |        fb -->  fine_t[14:0], fine_b[3:0]
  [tspc_div16] <-- [cml_div2] <--+ |                            |
                                 outp/outn <----------------- [dco] <- ib_dco
                 [coil] pi model |                              |
                                 +--> [obuf] --> ser_clk --> serializer clock entry
  [bias] en -> ib_rx, ib_dco, ib_div
```

## Results

Every figure here is from the schematic (no block is drawn yet) and names the bench that made it. Benches are run as `signoff sim signoff/rioma.toml BENCH --corner CORNER`, and the rows of the specification are judged by `signoff run`. No random jitter or phase noise is given yet, because the loop model and the noise budget are not built. Rows not yet met, and parts not yet built, stand in signoff/pending.

### Closed loop on transistors (loop bench)

The whole loop runs as transistors, with rioma_ctrl in ngspice's d_cosim and bridges only at the logic's pins. It starts in preset mode at the band and code that its own short DCO runs found, with β = 4 LSB, α = β/64 and fb 60 ps behind ref, and runs 40 reference cycles at 50 steps a DCO cycle. A held-code run before it checks the preset from the phase drift of its first cycles and sets the starting phase. locked needs both signs of early, a phase error within ±(4·β·LSB time + 10 ps) over the last 16 cycles, no count error and a preset within 1 LSB.

| figure | tt | slow | fast |
|---|---|---|---|
| locked | 1 | 0 | 0 |
| reference cycles without 32 DCO cycles | 0 | 0 | 0 |
| power of every analog block (mW), limit 50 at tt | 14.07 | 13.15 | 16.20 |
| preset error from the held run (LSB) | 0.24 | 2.23 | -1.42 |
| phase error at the first decision (ps) | 59.97 | 60.00 | 60.13 |
| settling into the lock band (ns) | 80 | 380 | 50 |
| LSB time (ps) | 1.108 | 0.839 | 1.323 |
| bench run time (minutes) | 39 | 35 | 53 |

These come from `signoff sim signoff/rioma.toml loop --corner CORNER` on the committed design. The run times were taken with up to ten simulations sharing eight cores, and every corner is over the 30 minutes past which the specification's split run serves. At slow and fast the preset check fails, so those corners are not locked, although the fast loop settled within 50 ns. doc/plots/lock_tt.png shows the phase error and the fine code at tt. The limit cycle at tt spans about -16 to +4 ps, which is a noiseless run's deterministic figure and not random jitter.


### Blocks

| block | bench | figure | tt | slow | fast |
|---|---|---|---|---|---|
| bias | bias | bias current a pin (µA) | 20.3 | 22.7 | 20.0 |
| bias | bias | power (µW) | 183 | 195 | 189 |
| rx | rx | additive jitter, 800 mVpp sine (fs), limit 400 | 191.6 | 247.0 | 181.4 |
| rx | rx | power (mW) | 4.82 | 4.35 | 5.76 |
| bbpd | bbpd | decisions of the wrong sign at ±5 ps | 0 | 0 | 0 |
| bbpd | bbpd | clock to early (ps) | 456 | 1077 | 272 |
| bbpd | bbpd | power (µW) | 46.1 | 44.4 | 43.6 |
| dco | dco | lowest frequency, band 15 fine 255 (GHz), limit 3.12 | 2.9248 | 2.7885 | 3.0484 |
| dco | dco | highest frequency, band 0 fine 0 (GHz), limit 3.28 | 3.5593 | 3.3857 | 3.7108 |
| dco | dco | least overlap of adjacent bands (%), limit 20 | 57.9 | 37.0 | 69.3 |
| dco | dco | fine LSB in band 7 (MHz) | 0.365 | 0.257 | 0.485 |
| dco | dco | band step (MHz) | 37.2 | 36.1 | 37.5 |
| dco | dco | tank swing over all settings (Vpp) | 1.32 to 1.60 | 1.02 to 1.53 | 1.50 to 1.70 |
| dco | dco | DCO power, most (mW) | 5.87 | 5.83 | 6.38 |
| dco | dco | bench run time (s) | 743 | 746 | 841 |
| cml_div2 + tspc_div16 | div | ratio at 3.12 and 3.28 GHz | 32 | 32 | 32 |
| cml_div2 + tspc_div16 | div | fb duty (%) | 49.51 | 49.38 | 49.59 |
| cml_div2 + tspc_div16 | div | fb to fbb skew (ps) | -7.66 | -3.70 | -8.06 |
| cml_div2 + tspc_div16 | div | power (mW) | 1.19 | 1.18 | 1.31 |
| obuf | obuf | serializer clock duty (%), limit 50 ± 4 | 49.43 | 52.05 | 49.01 |
| obuf | obuf, 20 mismatch samples | duty range (%) | 48.82 to 50.31 | 51.82 to 53.02 | 48.70 to 49.26 |
| obuf | obuf | power with the clock entry (mW) | 3.23 | 2.89 | 3.66 |

The receiver exceeds its 5 mW budget at the fast corner (5.76 mW), and its 250 fs design target is met at slow by 3 fs. The figures of the rx bench were also reached through the front-end configuration (signoff/rioma_frontend.toml), whose row waits for the drawn block.

## Running it

Two commands do the whole set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, builds the logic for d_cosim, runs the transistor loop at tt, prints its lock figures and writes doc/plots/lock_tt.png |
| `make test` | installs the Python packages, builds the logic and runs every test (pytest, which also runs the Icarus logic benches and the d_cosim smoke deck) |

`bash .ci/run` is what CI runs: it installs, builds, tests, prints signoff/pending and runs `signoff run` on each configuration in signoff/. Its whole run in a clean clone took 59 minutes (3563 s) on eight cores. In that run the loop bench took 43.7, 38.4 and 56.6 minutes at tt, slow and fast, and the dco bench 908, 860 and 894 s, with every bench of the configuration running at once.

The project needs these tools on PATH: ngspice 45 with its XSPICE code models and the Icarus bridge (ivlng), Icarus Verilog, Yosys, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failed item stands on signoff/pending, which CI prints. The kit is sky130A under PDK_ROOT.

## Layout of the project

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block, and rioma_top.spice, which assembles them |
| rtl | the loop logic in SystemVerilog, and its d_cosim shell in rtl/cosim |
| benches | ngspice decks and the command benches that signoff runs |
| model | the behavioural stand-in loop used to check the logic's signs and timing |
| signoff | configurations, the locked limits and the pending list |
| tests | pytest tests of every measurement, the logic benches and their cases |
| doc | design notes, the design review, failure notes and plots |

## Notes for design runs

- signoff runs ngspice with `ngbehavior=hsa`. A deck run outside signoff without it sees the bias resistor about 10 % off and DCO frequencies about 0.4 % off, so design runs use the same setting.
- Two `signoff sim` runs of one bench at once need separate `--out` folders.
- The kit varactors take about three quarters of a DCO deck's matrix load time, which is what sets the length of the dco and loop benches.
