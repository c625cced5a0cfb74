# Logic flow

rioma_ctrl goes through the kit's stock OpenROAD-flow-scripts on the sky130hd platform, from the SystemVerilog in rtl/ to a routed block. flow/flow.py runs the flow with flow/config.mk and flow/rioma_ctrl.sdc in a work folder of its own, never in the flow's installation. It then opens the routed database in one more OpenROAD session (flow/report.tcl) with the parasitics that the flow extracted, and writes the worst slack of each corner, the cell count, the area and the power at typical.

![Routed rioma_ctrl, metal layers only](plots/logic_layout.png)

flow/plot_layout.py draws the plot from the flow's GDS with KLayout's renderer, showing the routing layers and the cell boundary. The plot is of the routed block of the CI run of commit 2d57eac.

## Running it

| command | what it does |
|---|---|
| `make flow` | runs the flow in build/flow and redraws doc/plots/logic_layout.png |
| `signoff sim signoff/rioma.toml flow` | runs the flow bench once in signoff's own folder |
| `python3 flow/flow.py --out DIR` | runs the flow bench in DIR (outside the repository or under build/) |
| `python3 -m pytest -q tests/test_flow.py` | tests the report readers on the excerpts in tests/cases/flow_* |

The flow bench has no corners of signoff's, because the flow times its own slow and fast corners in one run. It prints these figures:

| figure | source | row |
|---|---|---|
| route_violations | violations left after the last iteration of detailed routing (5_2_route.log) | route_violations |
| setup_slack_ns | worst setup, recovery and other late checks over both corners, 5 % derate (flow_timing.rpt) | setup_slack |
| hold_slack_ns | worst hold, removal and other early checks over both corners, 5 % derate (flow_timing.rpt) | hold_slack |
| logic_power_mw | total of OpenSTA's power table at the typical view (flow_typical.rpt) | logic_power |
| cells | standard cells at the typical view, without fill, taps, decaps and diodes (flow_typical.rpt) | |
| antenna_nets | nets over an antenna ratio in the check that ends detailed routing (5_2_route.log) | |

On stderr the bench also prints the CPU and wall time of each stage, the violations after each iteration of the detailed router and the setup and hold slack of each corner. The stage times come from the elapsed lines that the stock flow writes at the end of each step's log (GNU time), summed over the logs of a stage, and the report session is timed by flow.py itself. The total is the CPU time of every process that the bench started.

The bench fails when the flow or the report session fails, when a report or a log is missing, when either corner or either slack is missing, when a corner has no timed path, when the power table, its total or the cell count is missing or does not parse, when the power total is not the sum of its columns, and when a stage has no time. The work folder keeps every log, the flow's own reports and three of ours under reports/sky130hd/rioma_ctrl/base: flow_timing.rpt, flow_paths.rpt (the worst path of each group at each corner) and flow_typical.rpt.

### Power

The power is OpenSTA's vectorless estimate on the routed block at the typical view (sky130_fd_sc_hd__tt_025C_1v80) with the flow's parasitics, and with ref and fb both at 100 MHz. early toggles in half the reference cycles (activity 0.5 against ref), the register port and both resets are held still, and every other node takes the activity that OpenSTA propagates through the cells from its inputs and registers. That propagation treats the wide adders' inputs as random, while in tracking only the low bits of the integrator move, so the figure is likely high. No simulation-based activity is used. The row logic_power holds it to 5 mW.

## Settings

### Corners

| corner | Liberty | against the specification |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | 110 mV below the 1.71 V minimum and 25 °C below 125 °C. No ss view at 1.71 V or 125 °C ships with the kit, and the lower supply slows the cells more than the missing 25 °C. |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 60 mV above the 1.89 V maximum at -40 °C |
| typical | sky130_fd_sc_hd__tt_025C_1v80 | area and power only |

The flow repairs both corners at once (CORNERS = slow fast), with 0.1 ns of hold margin. Synthesis maps against the typical library, as the stock flow does.

### Constraints

| item | value | reason |
|---|---|---|
| ref (port clk) | 9.756 ns | 102.5 MHz, the top of the reference range |
| fb | 9.756 ns | the divided DCO at 102.5 MHz |
| clock uncertainty | 0.1 ns | reference jitter and the receiver's duty error |
| derate | 0.95 early, 1.05 late | the specification's 5 % |
| early | 1.5 ns max, 0.4 ns min after ref | the detector's clock to early is 0.53 to 1.2 ns, and early is sampled on the falling edge |
| reg_we, reg_addr, reg_wdata | 2.0 ns max, 0.5 ns min | register port, synchronous to ref |
| en, reg_reset_n | 2.0 ns max, 0.5 ns min | asynchronous assertion, release timed against ref |
| every output | 2.0 ns max, 0 min, 20 fF | the banks' drivers in the DCO and the register read port |

fb clocks only the Gray-coded counter of its rises, and ref samples that count and fb's own level through two-flop synchronisers, so the two clocks are declared asynchronous (set_clock_groups). The same declaration covers the release of the counter's reset from ref, which the counter tolerates because no count is used before the settle state has ended. The group also removes any bound on the skew between the Gray bits. The block is small enough that this skew stays well under a period, but the flow does not check it.

### Flow variables

| variable | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | reads the package and the modules in one pass, package first |
| ADDER_MAP_FILE | empty | adders reach ABC as gates instead of the kit's full-adder cells, as in the stock gcd design |
| ABC_AREA | 1 | ABC's area script: the speed script missed setup at the slow view by 0.07 ns on the final lean logic, and the area script raises the power estimate by about a half (below) |
| SYNTH_ARGS | not set | the stock script flattens by itself, and the former -noabc only skipped Yosys's generic ABC pass ahead of the Liberty mapping |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.6 | a sparser placement or a smaller core did not lower the router's violations |
| TNS_END_PERCENT | 10 | setup repair works on the worst tenth of the failing endpoints, to bound its run time |
| FASTROUTE_TCL | flow/fastroute.tcl | the platform's 0.2 on every layer, and 0.7 on met1 |
| DETAILED_ROUTE_ARGS | -no_pin_access -verbose 1 -drc_report_iter_step 5 | detailed routing takes global routing's access points, so pin access runs once |
| POST_GLOBAL_ROUTE_TCL | flow/global_route_post.tcl | a second antenna repair with a 50 % ratio margin |
| SKIP_ANTENNA_REPAIR_POST_DRT, POST_DETAIL_ROUTE_TCL | 1, flow/detail_route_post.tcl | antenna repair after detailed routing whose second routing pass runs pin access |
| NUM_CORES | 3 | set by flow/flow.py, which gives the report session three threads too |

SWAP_ARITH_OPERATORS is not set. The stock synthesis script then maps every wide adder through its own Kogge-Stone extra map, and with SWAP_ARITH_OPERATORS it keeps alternative adder architectures for OpenROAD's replace_arith_modules, which needs OPENROAD_HIERARCHICAL = 1. In that mode the adder map is skipped and ABC runs a fixed gate-level script, so ABC_AREA then has no effect.

The detailed router's own pin access is skipped because it repeated global routing's for 5.3 to 6.8 CPU-minutes. A diode placed after detailed routing has no access point of global routing's and stops the second routing pass (DRT-0218, failure note "Pin access twice in the stock flow"). We therefore repair antennas a second time after global routing with a 50 % ratio margin, and replace the stock repair after detailed routing with flow/detail_route_post.tcl. It runs only while a net still breaks a rule, and its routing pass runs the full pin access again. In the final run it placed one diode and took 8.7 CPU-minutes.

## Results

From the flow bench of the CI run of commit 2d57eac on 2026-12-21 (the final lean logic, ABC's area script, a fresh run from synthesis on three threads). Figures are from the routed block with the parasitics that the flow extracted.

| figure | slow view | fast view | limit |
|---|---|---|---|
| route violations (one routed block) | 0 | 0 | 0 |
| nets over an antenna ratio | 0 | | |
| worst setup slack, 5 % derate (ns) | +0.309 | +3.283 | at least 0 |
| worst hold slack, 5 % derate (ns) | +0.188 | +0.099 | at least 0 |
| power at the typical view (mW) | 9.27 | | at most 5 |

| figure at the typical view | value |
|---|---|
| standard cells, without fill, taps, decaps and diodes | 4,585 |
| cell area | 34,541 µm² |
| core area at 40 % utilization | 76,455 µm² |
| power by group (mW) | sequential 3.08, combinational 3.75, clock tree 2.44 |

The same logic with ABC's speed script (CI run of commit aa7521f) missed setup at the slow view by 0.0715 ns, on the half-period path from the falling-edge sample of early through the sequencer's flip and next-state logic to sequencer.state[3], while its power estimate was 6.05 mW. Setup is a row of the specification and the power a row of the project, so the area script stays. The power misses its 5 mW row and stands on the pending list. The flip-flops and the clock tree make up 5.5 mW of it, more than the row alone.

The bench took 30.3 CPU-minutes and 17.9 minutes of wall time in that CI run: 7.9 in global routing and 17.4 in detailed routing, whose violations fell 1,448, 579, 460, 89 and 0 over five iterations, with no antenna repair after it.

## Variables compared

### Synthesis alone

Synthesis runs (`make synth` of the stock Makefile, one thread, typical library), first on the logic before the lean rebuild (commit 8028e2c), then on the lean logic (merge 39bc0b5). CPU is user and system time of the make. On the lean logic, the power is OpenSTA's estimate on the netlist with ideal clocks and no wires, with the activity of the bench.

| logic | settings | cells | cell area (µm²) | CPU (s) | power (mW) |
|---|---|---|---|---|---|
| 8028e2c | platform adder map, SYNTH_ARGS = -flatten -noabc, speed script (the former settings) | 6,955 | 60,942 | 50 | |
| 8028e2c | ADDER_MAP_FILE empty | 7,023 | 57,710 | 57 | |
| 8028e2c | ABC_AREA = 1 | 9,146 | 64,586 | 42 | |
| 8028e2c | SYNTH_ARGS not set | 6,112 | 56,816 | 41 | |
| 8028e2c | SYNTH_ARGS not set, ADDER_MAP_FILE empty (chosen) | 6,941 | 57,124 | 60 | |
| 8028e2c | SYNTH_ARGS not set, ABC_AREA = 1 | 7,109 | 56,465 | 34 | |
| 8028e2c | SYNTH_ARGS not set, ADDER_MAP_FILE empty, ABC_AREA = 1 | 9,218 | 57,122 | 32 | |
| 8028e2c | SWAP_ARITH_OPERATORS = 1 with OPENROAD_HIERARCHICAL = 1 | 6,539 | 63,700 | 109 | |
| 8028e2c | the same with ADDER_MAP_FILE empty | 6,539 | 63,692 | 115 | |
| 39bc0b5 | the former settings | 4,167 | 38,401 | 36 | 3.96 |
| 39bc0b5 | SYNTH_ARGS not set, ADDER_MAP_FILE empty (chosen) | 4,076 | 36,820 | 36 | 4.08 |
| 39bc0b5 | the same with ABC_AREA = 1 | 4,724 | 35,281 | 22 | 6.18 |
| 39bc0b5 | SYNTH_ARGS not set, ABC_AREA = 1, platform adder map | 4,115 | 35,206 | 21 | 5.91 |
| 39bc0b5 | SYNTH_ARGS = -flatten -noabc, ADDER_MAP_FILE empty, ABC_AREA = 1 | 5,116 | 36,748 | 24 | 6.50 |

The area script maps to more and smaller cells, and it sizes and buffers against the library where the speed script only maps. It also raised the power estimate by about half, 1.5 mW in the gates and 0.6 mW in the registers. The registers' part comes from the activity that OpenSTA propagates to their inputs, which the mapping does not change in the real block.

### Runs to the clock tree and to global routing

On the logic of commit 8028e2c, one thread, stock routing settings. The slack is the flow's own worst setup slack at the end of setup repair after the clock tree and after global routing (slow view, placement and global-route parasitics).

| settings | setup slack after the tree (ns) | setup slack after global routing (ns) | global routing CPU (min) |
|---|---|---|---|
| former settings | -2.63 | -2.79 | 15.3 |
| SYNTH_ARGS not set, ADDER_MAP_FILE empty | -2.25 | -2.44 | 17.0 |
| the same with ABC_AREA = 1 | +0.006 | | |
| SWAP_ARITH_OPERATORS = 1 | -2.37 | -2.30 | 16.0 |

On that logic the area script was the one setting that closed setup after the clock tree. Pin access took 10 to 12.5 of the CPU-minutes of global routing, for 241 to 307 unique instances, and it barely depends on the instance count.

### Full runs on the lean logic

Every run is on the logic of merge 39bc0b5, from synthesis, three threads. The rows named by a commit are runs of the flow bench, the others runs of the stock Makefile with the row's settings on top of the commit before them. Unless the row says otherwise, synthesis uses the area script, ADDER_MAP_FILE empty and SYNTH_ARGS not set. The first count is the violations after the router's first iteration. CPU and wall time are those of the whole flow.

| run | settings | first count, iterations | detailed routing CPU (min) | CPU, wall (min) | setup slow, fast (ns) | hold slow, fast (ns) | cells | power (mW) | antenna nets |
|---|---|---|---|---|---|---|---|---|---|
| former | config.mk of commit 8028e2c | 2,451, 8 | 35.5 | 47.9, 19.7 | +0.235, +3.295 | +0.127, +0.108 | 4,434 | 7.22 | 0 |
| 95aeb3a | met1 0.5, detailed routing without pin access and without antenna repair | 1,883, 6 | 23.1 | 34.5, 15.9 | +0.369, +3.278 | +0.263, +0.098 | 4,972 | 9.92 | 5 |
| met1 0.7 | the same, met1 0.7, second repair after global routing with a 20 % margin | 1,453, 5 | 16.2 | 26.8, 12.8 | +0.525, +3.355 | +0.099, +0.096 | 4,947 | 9.99 | 1 |
| density 0.45 | met1 0.7, 50 % margin, PLACE_DENSITY = 0.45 | 1,432, 5 | 17.0 | 28.5, 13.6 | +0.384, +3.293 | +0.231, +0.107 | 4,982 | 10.20 | 0 |
| met1 0.85 | met1 0.85, 50 % margin | 1,174, 7 | 19.1 | 32.4, 17.8 | +0.430, +3.375 | +0.176, +0.106 | 4,944 | 10.00 | 2 |
| utilization 50 | met1 0.7, 50 % margin, CORE_UTILIZATION = 50 | 1,540, 5 | 19.0 | 29.9, 13.4 | +0.349, +3.315 | +0.227, +0.103 | 4,947 | 10.10 | 3 |
| a359b65 | met1 0.7, 50 % margin, repair after detailed routing | 1,469, 7 and 1 | 23.0 | 34.3, 14.7 | +0.534, +3.351 | +0.096, +0.096 | 4,947 | 9.99 | 0 |
| b63aeb0 | the same with an 80 % margin | 1,529, 7 and 4 | 25.4 | 37.0, 15.7 | +0.478, +3.342 | +0.097, +0.097 | 4,947 | 10.00 | 0 |
| c2787e0 | a359b65 with the speed script | 1,514, 6 and 4 | 27.5 | 39.9, 17.7 | +0.287, +3.305 | +0.260, +0.102 | 4,276 | 7.36 | 0 |

Raising the met1 adjustment from 0.5 to 0.7 lowered the first count by a quarter and detailed routing from 23.1 to 16.2 CPU-minutes. At 0.85 the first count fell further, but the router needed seven iterations and took longer, because each early iteration walks the whole block whatever its count. A sparser placement or a smaller core helped neither the count nor the time. The run of met1 0.85 shared the machine with other work, which lengthened its times. The 80 % margin placed 234 diodes and 72 jumpers after global routing and still left one net for the repair after detailed routing.

On this logic the area script saved 5.6 CPU-minutes against the speed script and nearly doubled the setup margin, at 2.6 mW more in the power estimate. The speed script was first chosen for the power, but on the final lean logic it missed setup at the slow view (Results), so the area script is in flow/config.mk.

## Run time

The stages of the flow bench of commit c2787e0 (speed script, the lean logic of 39bc0b5), from the flow's logs. The CI run of commit 2d57eac gives its own stages under Results.

| stage | CPU minutes | wall minutes |
|---|---|---|
| synthesis | 0.44 | 0.44 |
| floorplan | 0.44 | 0.33 |
| placement | 1.75 | 1.15 |
| clock tree | 0.43 | 0.32 |
| global routing, 5.97 of it pin access | 7.89 | 2.97 |
| detailed routing, 17.8 of it routing and 8.7 the antenna repair | 27.47 | 11.16 |
| fill and final report | 0.65 | 0.58 |
| report session (flow/report.tcl) | 0.24 | 0.18 |
| the bench in all | 39.85 | 17.68 |

`signoff sim signoff/rioma.toml flow` on commit 6dc9e4c (same settings) gave the same figures and router counts in 37.0 CPU-minutes and 16.2 minutes of wall time, detailed routing 24.2 of it, so the CPU time varies by about 3 minutes from run to run on a shared machine. There signoff judged route_violations, setup_slack and hold_slack met and logic_power missed.

The bench is over its 20 CPU-minute share of CI. Detailed routing is most of it: its first three iterations take 4.3 to 4.8 CPU-minutes each on the whole block, with 1,514, 714 and 596 violations, mostly met1 shorts and spacing. The antenna repair after it repeats pin access for a single diode, which costs 6.8 CPU-minutes of the 8.7.
