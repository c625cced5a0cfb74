# Logic flow

rioma_ctrl goes through the kit's stock OpenROAD-flow-scripts on the sky130hd platform, from the SystemVerilog in rtl/ to a routed block. flow/flow.py runs the flow with flow/config.mk and flow/rioma_ctrl.sdc in a work folder of its own, never in the flow's installation. It then simulates the routed netlist around the plant for its switching activity, and opens the routed database in one more OpenROAD session (flow/report.tcl) with the parasitics that the flow extracted. That session writes the worst slack of each corner, the cell count, the area and the power at typical.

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
| logic_power_mw | the larger of the two windows' power with simulated activity (below) | logic_power |
| logic_power_track_mw | power in the tracking window, with its activity (flow_power_track.rpt) | |
| logic_power_run_mw | power of the whole run, with its activity (flow_power_run.rpt) | |
| logic_power_vectorless_mw | OpenSTA's vectorless estimate (flow_typical.rpt) | |
| cells | standard cells at the typical view, without fill, taps, decaps and diodes (flow_typical.rpt) | |
| antenna_nets | nets over an antenna ratio in the check that ends detailed routing (5_2_route.log) | |

On stderr the bench also prints the CPU and wall time of each stage, the violations after each iteration of the detailed router, the setup and hold slack of each corner, the cycle of lock in the activity run and the power of each window by group. The stage times come from the elapsed lines that the stock flow writes at the end of each step's log (GNU time), summed over the logs of a stage. The activity run and the report session are timed by flow.py itself. The total is the CPU time of every process that the bench started.

The bench fails when the flow or the report session fails, when a report or a log is missing, when either corner or either slack is missing, when a corner has no timed path, when the power table, its total or the cell count is missing or does not parse, when the power total is not the sum of its columns, and when a stage has no time. It also fails when the activity run does not compile, stops with an error or prints no times, when its dump does not cover a window or holds a timestamp or command that does not parse, and when a pin other than an antenna diode's takes no activity from the dump. The work folder keeps every log, the flow's own reports and five of ours under reports/sky130hd/rioma_ctrl/base: flow_timing.rpt, flow_paths.rpt (the worst path of each group at each corner), flow_typical.rpt, flow_power_track.rpt and flow_power_run.rpt. The activity run keeps its log and dumps in activity/.

### Power

The row logic_power is judged on activity from a simulation of the routed block. flow/activity_tb.sv runs the flow's netlist (6_final.v) in Icarus around the real-number plant (model/rioma_plant.sv) with the tt DCO table in tests/cases, 0.4 ps of detector noise and seed 11. This is the logic bench's cold start at tt, with the same register writes ahead of enable. The ΣΔ toggles the fine code at a rate set by the fine level's fraction, so the run is made at four references, 100.0000, 100.0029, 100.0058 and 100.0087 MHz, which move the level by about a quarter of a fine LSB each (one LSB is about 11.6 kHz of reference at tt), and the row takes the worst. The cells are the kit's functional models, with a 1 ns clock-to-output delay on every flip-flop and none on the gates, so that the zero-delay clock tree cannot race the data. Glitches are therefore not counted.

The testbench dumps every net and cell pin of rioma_ctrl (scope activity_tb/controller, two levels deep) from enable to 2,000 cycles after lock. It stops with an error when lock has not risen 2,500 cycles after enable, when cal_fail rises before lock, or when lock falls in those 2,000 cycles. The netlist locks 1,261 cycles after enable (12.6 µs), within two cycles of the RTL in the same testbench. flow.py cuts two windows from the dump:

| window | from | to | figure |
|---|---|---|---|
| whole run | enable | 2,000 cycles after lock | logic_power_run_mw |
| tracking | lock | 2,000 cycles after lock | logic_power_track_mw |

Each window opens with every value at its start, so no transition before it is counted. The report session reads each window with read_vcd and the scope above, and reports the power at the typical view (sky130_fd_sc_hd__tt_025C_1v80) with the flow's parasitics and both clocks at 100 MHz. Every pin of the block takes its activity from the dump except the antenna diodes', which write_verilog leaves out of 6_final.v. A diode draws no power of its own, and its net's switching is counted at the driver. The row's figure is the largest of the eight windows (two at each reference), and the row holds it to 5 mW. logic_power_worst_reference_mhz names the reference that gave it.

The vectorless estimate stays beside it as logic_power_vectorless_mw. There early toggles in half the reference cycles (activity 0.5 against ref), the register port and both resets are held still, and every other node takes the activity that OpenSTA propagates through the cells. That propagation treats the wide adders' inputs as random, while in tracking only the low bits of the integrator move. On the block of commit e603e8b, the same block as in the CI run of 2d57eac, the two estimates compare as follows (run base under Variables compared, routed logic):

| group (mW) | vectorless | whole run | tracking |
|---|---|---|---|
| sequential | 3.08 | 2.28 | 2.29 |
| combinational | 3.75 | 0.45 | 0.54 |
| clock tree | 2.44 | 2.44 | 2.44 |
| total | 9.27 | 5.17 | 5.27 |

The propagated activity overstated the gates' power sevenfold. The clock tree and the flip-flops' clock pins, which switch every cycle in both estimates, are nine tenths of the simulated figure.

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
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1, 1 | a free site on either side of every cell, which shortens pin access and detailed routing (below) |
| CTS_BUF_LIST | sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkbuf_8 | the clock tree of smaller buffers draws less power than the clkbuf_16 that CTS chooses by itself (below) |
| TNS_END_PERCENT | 10 | setup repair works on the worst tenth of the failing endpoints, to bound its run time |
| FASTROUTE_TCL | flow/fastroute.tcl | the platform's 0.2 on every layer, and 0.7 on met1 |
| DETAILED_ROUTE_ARGS | -no_pin_access -verbose 1 -drc_report_iter_step 5 | detailed routing takes global routing's access points, so pin access runs once |
| SKIP_ANTENNA_REPAIR, POST_GLOBAL_ROUTE_TCL | 1, flow/global_route_post.tcl | the one antenna repair after global routing, with diodes alone and a 50 % ratio margin, in place of the stock repair |
| SKIP_ANTENNA_REPAIR_POST_DRT, POST_DETAIL_ROUTE_TCL | 1, flow/detail_route_post.tcl | antenna repair after detailed routing whose second routing pass runs pin access |
| NUM_CORES | 3 | set by flow/flow.py, which gives the report session three threads too, and OMP_WAIT_POLICY = PASSIVE with it (below) |

SWAP_ARITH_OPERATORS is not set. The stock synthesis script then maps every wide adder through its own Kogge-Stone extra map, and with SWAP_ARITH_OPERATORS it keeps alternative adder architectures for OpenROAD's replace_arith_modules, which needs OPENROAD_HIERARCHICAL = 1. In that mode the adder map is skipped and ABC runs a fixed gate-level script, so ABC_AREA then has no effect.

The detailed router's own pin access is skipped because it repeated global routing's (4.4 CPU-minutes on two threads before the padding). A diode placed after detailed routing has no access point of global routing's and stops the second routing pass (DRT-0218, failure note "Pin access twice in the stock flow"). We therefore repair antennas after global routing with a 50 % ratio margin, and replace the stock repair after detailed routing with flow/detail_route_post.tcl. It runs only while a net still breaks a rule, and its routing pass runs the full pin access again. The repair after global routing places diodes alone. With the stock repair and its jumpers the block left three nets for the repair after detailed routing, and with diodes alone one (runs clock buffers and diodes only below), though the repair cost about the same. With the padding every run has needed that repair, for one to three nets and about 4 CPU-minutes.

## Results

From the flow bench of the present settings (run passive below) on the logic of commit e603e8b, which is the logic of the CI run of 2d57eac, a fresh run from synthesis on three threads. Figures are from the routed block with the parasitics that the flow extracted, and the power is from the simulated activity.

| figure | slow view | fast view | limit |
|---|---|---|---|
| route violations (one routed block) | 0 | 0 | 0 |
| nets over an antenna ratio | 0 | | |
| worst setup slack, 5 % derate (ns) | +0.433 | +3.320 | at least 0 |
| worst hold slack, 5 % derate (ns) | +0.226 | +0.099 | at least 0 |
| power at the typical view, tracking window at 100 MHz (mW) | 4.99 | | at most 5 |
| the same, worst of the four references (100.0029 MHz) | 5.10 | | at most 5 |

| figure at the typical view | value |
|---|---|
| standard cells, without fill, taps, decaps and diodes | 4,698 |
| cell area | 34,651 µm² |
| core area at 40 % utilization | 76,455 µm² |
| power of the whole run | 4.89 mW |
| power by group, tracking window (mW) | sequential 2.29, combinational 0.56, clock tree 2.14 |
| vectorless estimate | 9.17 mW |

At 100 MHz the tracking window meets the row by 0.01 mW, but the four references give 4.99, 5.10, 5.02 and 4.90 mW in tracking and 4.89, 4.96, 4.91 and 4.82 mW over the whole run (the four activity runs and the report session of the flow bench, on the routed block of run passive). The worst, 5.10 mW at 100.0029 MHz, misses the row by 0.10 mW, which stays on the pending list. The flip-flops and the clock tree are 4.4 mW of it, because every flip-flop is clocked in every cycle. In the tracking window 429 of the 538 flip-flops change state at most once (194 of them in the sequencer and 149 in the register block), and the stock flow inserts no clock gating.

The settings of the CI run of 2d57eac (no padding, CTS's own clock buffers) give 5.27 mW on the same logic with the simulated activity, against 9.27 mW vectorless (Power above). ABC's speed script missed setup at the slow view by 0.0715 ns on this logic (CI run of commit aa7521f), on the half-period path from the falling-edge sample of early through the sequencer's flip and next-state logic to sequencer.state[3], so the area script stays.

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

### Run time of the final lean logic

Every run is on the logic of commit e603e8b, from synthesis, with the settings of that commit's flow/config.mk and the row's changes on top of the run before it. The rows base, padding, smaller set and two threads are runs of the stock Makefile, the others runs of the flow bench (whose CPU and wall time include the activity run and the report session, about 0.5 CPU-minutes), and all of them shared the machine with other work (a load of seven to ten on eight cores). Power is from the simulated activity of the tracking window and of the whole run, with the vectorless estimate beside it. The first count is the violations after the router's first iteration, and the counts after "and" are those of the routing pass of the antenna repair after detailed routing.

| run | settings | threads | pin access CPU (min), unique instances | first count, iterations | detailed routing CPU (min), of it antenna repair | flow CPU, wall (min) | setup slow, fast (ns) | hold slow, fast (ns) | cells | power tracking, run, vectorless (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| base | config.mk of commit e603e8b | 2 | 4.43, 150 | 1,448, 5 | 16.55, none | 26.60, 17.21 | +0.309, +3.283 | +0.188, +0.099 | 4,585 | 5.27, 5.17, 9.27 |
| padding | one free site on either side of every cell | 2 | 2.00, 150 | 1,109, 5 and 2 | 15.79, 4.5 | 23.63, 14.29 | +0.534, +3.344 | +0.195, +0.100 | 4,633 | 5.37, 5.27, 9.54 |
| smaller set | padding, and 45 more patterns of cell types on the DONT_USE list | 2 | 1.83, 127 | 1,062, 4 and 4 | 16.37, 4.4 | 23.44, 15.82 | +0.398, +3.362 | +0.252, +0.105 | 4,689 | 5.39, 5.29, 9.69 |
| clock buffers | padding, CTS_BUF_LIST of clkbuf_4 and clkbuf_8 | 3 | 1.88, 150 | 928, 5 and 4 | 15.48, 4.1 | 26.33, 15.69 | +0.450, +3.318 | +0.218, +0.099 | 4,698 | 4.99, 4.89, 9.17 |
| two threads | clock buffers on two threads | 2 | 1.45, 150 | 928, 5 and 4 | 15.31, 4.4 | 22.08, 13.10 | the same netlist | | 4,698 | |
| diodes only | the stock repair after global routing skipped (SKIP_ANTENNA_REPAIR = 1), ours with diodes alone | 3 | 1.93, 150 | 916, 4 and 2 | 16.25, 4.3 | 25.12, 13.86 | +0.433, +3.320 | +0.226, +0.099 | 4,698 | 4.99, 4.89, 9.17 |
| passive | diodes only, with OMP_WAIT_POLICY = PASSIVE | 3 | 1.93, 150 | 916, 4 and 2 | 15.94, 4.3 | 24.42, 14.79 | +0.433, +3.320 | +0.226, +0.099 | 4,698 | 4.99, 4.89, 9.17 |

The padding halved pin access, most likely because its patterns are then chosen for each cell alone instead of over rows of abutting cells (4,614 groups against 2,735). It also cut the first count by a quarter and the later iterations by more, so the main routing pass fell from 16.1 to 10.9 CPU-minutes. Every padded run, however, left one to three nets over an antenna ratio after detailed routing, and the repair that followed cost about 4 CPU-minutes (a second full pin access of about 2 and a routing pass that walks the block two to four times). The run without padding needed no repair.

The smaller set of cell families (a2111, o2111, a311, o311, a41, o41, a32, o32, the a2bb2 and o2bb2 types, every type with an inverted input, maj3, mux2, mux4, xor3, xnor3, and the non-inverting and-or and or-and types) brought 53 cell types out of synthesis against 75 and 127 unique instances against 150, for 0.17 CPU-minutes less in pin access. It added 56 cells and took 0.14 ns of setup margin, so it is not used.

The clock tree that CTS builds by itself is of 66 buffers, nearly all clkbuf_16, whose internal power was 1.2 mW of the tree's 2.5 mW in the simulated activity (run padding). A run to the clock tree from the padded placement, simulated in the same way with placement parasitics, compared three buffer lists:

| CTS_BUF_LIST | clock buffers | clock tree (mW) | total (mW) |
|---|---|---|---|
| not set (clkbuf_16) | 66 | 2.58 | 5.32 |
| clkbuf_4, clkbuf_8 | 100 | 2.20 | 4.94 |
| clkbuf_4 | 154 | 2.19 | 4.93 |

The list of clkbuf_4 and clkbuf_8 saves the same power with fewer cells, and it is in flow/config.mk. In the routed block it lowered the tracking window's power from 5.37 to 4.99 mW.

On two threads the block of run clock buffers came out the same, netlist for netlist. Pin access then took 1.45 CPU-minutes against 1.88 in the same wall time, and detailed routing 15.3 against 15.5 CPU-minutes in 8.4 against 7.5 minutes of wall time. The flow took 22.1 CPU-minutes and 13.1 minutes of wall time on two threads against 25.9 and 15.2 on three, but 2.1 CPU-minutes of that difference is placement, which took 3.7 CPU-minutes in that run and 1.4 to 1.9 in every other. Waiting OpenMP threads spin before they sleep, and while other work holds the cores a spinning thread burns CPU time. Run passive repeats run diodes only with OMP_WAIT_POLICY = PASSIVE. It produced the same block, with 0.7 CPU-minutes less (placement 1.56 against 1.86) and 0.9 minutes more of wall time, which is within the spread of a shared machine. We keep three threads and the passive policy.

## Run time

The stages of the flow bench of run passive, the settings of this branch, from the flow's logs beside those of run base, the former settings on two threads. Both shared the machine with other work at a load of seven to ten on eight cores. In the CI run of commit 2d57eac, with eight benches on eight cores, the former settings took 30.3 CPU-minutes and 17.9 minutes of wall time, 7.9 CPU-minutes in global routing and 17.4 in detailed routing.

| stage | run base, CPU, wall (min) | run passive, CPU, wall (min) |
|---|---|---|
| synthesis | 0.26, 0.26 | 0.30, 0.40 |
| floorplan | 0.69, 0.54 | 0.93, 0.93 |
| placement | 1.53, 1.41 | 1.56, 1.81 |
| clock tree | 0.43, 0.36 | 0.59, 0.57 |
| global routing | 6.50, 4.16 | 3.26, 2.02 |
| detailed routing | 16.55, 9.87 | 15.94, 7.02 |
| fill and final report | 0.66, 0.63 | 0.72, 0.65 |
| activity run | | 0.18, 0.30 |
| report session | | 0.29, 0.23 |
| in all | 27.17, 17.81 (the flow alone) | 24.42, 14.79 |

The bench is still over the 15 CPU-minutes and 12 minutes of wall time that CI allows it. Detailed routing remains most of it: each of its first three iterations walks the whole block for about 3 to 3.5 CPU-minutes whatever its count, and the antenna repair after it repeats pin access for one diode. The activity run and the report session take about half a CPU-minute between them.
