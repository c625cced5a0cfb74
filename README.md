# Rioma

Rioma is a 3.2 GHz bang-bang digital PLL on SKY130 for 1.8 V ± 5 % and -40 to 125 °C. It is the transmit clock of a half-rate 6.4 Gb/s serializer. A low-noise receiver squares the 100 MHz differential board sine, a sense-amplifier flip-flop compares it with the LC DCO divided by 32, and logic at the reference rate steers the DCO's MIM and varactor banks.

```
 refp/refn --[rx]--ref--+--------------------------> clk  [rioma_ctrl]  regs
 100 MHz sine           +--> clk [bbpd] early ------>     en (async reset)
                               d ^   ^ db                 band[3:0]
            fb/fbb +-----------+   |        fb -->  fine_t[62:0], fine_l[1:0]
  [tspc_div16] <-- [cml_div2] <--+ |                            |
                                 outp/outn <----------------- [dco] <- ib_dco
                 [coil] pi model |                              |
                                 +--> [obuf] --> ser_clk --> serializer clock entry
  [bias] en -> ib_rx, ib_dco, ib_div
```

## Results

RESULTS

## Running it

Two commands do the whole set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, builds the logic for d_cosim, runs the transistor loop at tt, prints its lock figures and writes doc/plots/lock_tt.png |
| `make test` | installs the Python packages, builds the logic and runs every test (pytest, which also runs the Icarus logic benches and the d_cosim smoke deck) |

`bash .ci/run` is what CI runs: it installs, builds, tests, prints signoff/pending and runs `signoff run` on each configuration in signoff/.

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
