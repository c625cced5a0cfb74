# Logic flow

rioma_ctrl goes through the kit's stock OpenROAD-flow-scripts on the sky130hd platform, from the SystemVerilog in rtl/ to a routed block. flow/flow.py runs the flow with flow/config.mk and flow/rioma_ctrl.sdc in a work folder of its own, never in the flow's installation. It then simulates the routed netlist around the plant for its switching activity, and opens the routed database in one more OpenROAD session (flow/report.tcl) with the parasitics that the flow extracted. That session writes the worst slack of each corner and each clock, the clock trees, the cell count, the area and the power at typical, in all and by clock domain.

The block has three clocks. ref clocks nearly all of it, fb clocks the Gray-coded edge counter, and ck_sd (DCO/8) clocks the second ΣΔ stage and the bank registers behind fine_t and fine_b.

![Routed rioma_ctrl, metal layers only](plots/logic_layout.png)

flow/plot_layout.py draws the plot from the flow's GDS with KLayout's renderer, showing the routing layers and the cell boundary. The plot is of the routed block of the CI run of commit 2d57eac, before ck_sd, and has not been redrawn.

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
| setup_slack_CLOCK_ns, hold_slack_CLOCK_ns | the same for the paths that ref, ck_sd or fb captures, their crossings included (flow_timing.rpt) | |
| logic_power_mw | the largest power of the eight windows with simulated activity (below) | logic_power |
| logic_power_track_mw, logic_power_run_mw | the largest of the tracking windows and of the whole runs | |
| logic_power_ref_mw, logic_power_ck_sd_mw, logic_power_fb_mw | the row's window split by clock domain | |
| logic_power_flops_mw, logic_power_tree_mw, logic_power_logic_mw | the row's window split into flip-flops, clock trees and combinational logic | |
| clock_tree_power_CLOCK_mw | the clock tree of each clock in the row's window | |
| logic_power_vectorless_mw | OpenSTA's vectorless estimate (flow_typical.rpt) | |
| cells | standard cells at the typical view, without fill, taps, decaps and diodes (flow_typical.rpt) | |
| clock_buffers_CLOCK, clock_gates_CLOCK | buffers and inverters, and clock gates, of each clock's tree (flow_typical.rpt) | |
| antenna_nets | nets over an antenna ratio in the check that ends detailed routing (5_2_route.log) | |

On stderr the bench also prints the CPU and wall time of each stage, the violations after each iteration of the detailed router, the setup and hold slack of each corner, the cycle of lock in each activity run and the power of each window by group and by domain. The stage times come from the elapsed lines that the stock flow writes at the end of each step's log (GNU time), summed over the logs of a stage. The activity run and the report session are timed by flow.py itself. The total is the CPU time of every process that the bench started.

The bench fails when the flow or the report session fails, when a report or a log is missing, when a corner, a clock or a slack is missing or has no timed path, and when any path runs from ck_sd to ref, because the constraints give that crossing no exception. It also fails when a clock tree line is missing or reaches no flip-flop, when the power table, its total, the table by domain or the cell count is missing or does not parse, when the power total is not the sum of its columns, when the table by domain does not add up to that total within 1 %, and when a stage has no time. The activity run fails the bench when it does not compile, stops with an error or prints no times, when its dump does not cover a window or holds a timestamp or command that does not parse, and when a pin other than an antenna diode's takes no activity from the dump. The work folder keeps every log, the flow's own reports and ours under reports/sky130hd/rioma_ctrl/base: flow_timing.rpt, flow_paths.rpt (the worst setup and hold path that each clock captures, at each corner), flow_typical.rpt and flow_power_WINDOW_REFERENCE.rpt. The activity run keeps its log and dumps in activity/.

### Power

The row logic_power is judged on activity from a simulation of the routed block. flow/activity_tb.sv runs the flow's netlist (6_final.v) in Icarus around the real-number plant (model/rioma_plant.sv), whose ck_sd output clocks the controller's ck_sd, with the tt DCO table in tests/cases, 0.4 ps of detector noise and seed 11. This is the logic bench's cold start at tt, with the same register writes ahead of enable. The ΣΔ toggles the fine code at a rate set by the fine level's fraction, so the run is made at four references, 100.0000, 100.0029, 100.0058 and 100.0087 MHz, which move the level by about a quarter of a fine LSB each (one LSB is about 11.6 kHz of reference at tt), and the row takes the worst. The cells are the kit's functional models, with a 1 ns clock-to-output delay on every flip-flop and none on the gates or the clock gates, so that the zero-delay clock tree cannot race the data. Glitches are therefore not counted.

The testbench dumps every net and cell pin of rioma_ctrl (scope activity_tb/controller, two levels deep) from enable to 2,000 cycles after lock. It stops with an error when lock has not risen 2,500 cycles after enable, when cal_fail rises before lock, or when lock falls in those 2,000 cycles. flow.py cuts two windows from each dump:

| window | from | to | figure |
|---|---|---|---|
| whole run | enable | 2,000 cycles after lock | logic_power_run_mw |
| tracking | lock | 2,000 cycles after lock | logic_power_track_mw |

Each window opens with every value at its start, so no transition before it is counted. The report session reads each window with read_vcd and the scope above, and reports the power at the typical view (sky130_fd_sc_hd__tt_025C_1v80) with the flow's parasitics. Every pin of the block takes its activity from the dump except the antenna diodes', which write_verilog leaves out of 6_final.v. A diode draws no power of its own, and its net's switching is counted at the driver. The row's figure is the largest of the eight windows, and the row holds it to 5 mW. logic_power_worst_reference_mhz names the reference that gave it.

The session then sums the power of every cell by clock domain and by group. A clock's tree is every buffer, inverter and clock gate that its port reaches before the flip-flops, and its flip-flops are those that OpenSTA finds clocked by it. A combinational cell belongs to the fastest clock whose flip-flops reach it through gates, ck_sd ahead of fb ahead of ref, and ref also takes the gates that only input ports reach. Fill, tap, decap and diode cells form a row of their own. The entries' decoders in the ck_sd stage are fed only by ref's flip-flops and therefore count in ref.

The vectorless estimate stays beside it as logic_power_vectorless_mw. There early toggles in half the reference cycles, the register port and both resets are held still, ck_sd runs at 400 MHz, and every other node takes the activity that OpenSTA propagates through the cells. That propagation treats the wide adders' inputs as random, so it overstates the gates' power several times over.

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
| ck_sd | 2.439 ns | DCO/8 at the top of the output range, 3.28 GHz |
| clock uncertainty | 0.1 ns | reference jitter and the receiver's duty error |
| derate | 0.95 early, 1.05 late | the specification's 5 % |
| ref to ck_sd, every path | 3.5 ns max, clock latency left out, no hold check | an entry is still for 1.5 ck_sd periods (3.66 ns) after the toggle of latest has arrived before the stage turns to it, and the newest entry's register takes it a rising edge after that; it is rewritten a reference period after the stage has left it |
| latest into latest_first | 2.0 ns max, clock latency left out | bounds the crossing's share of the loop delay; the flip-flop's clock to output and the first stage's setup alone take about 1.2 ns at the slow view |
| ref and dither.valid to fine_t, fine_b | no check | the start point, decoded from the preset registers, holds still while it is shown, and valid changes once after the reset release |
| ref's reset into the ck_sd reset synchroniser | false path | asserts at once, released by the synchroniser's two flip-flops |
| ck_sd to ref | none | the logic has no such path, and the bench fails if one appears |
| early | 1.5 ns max, 0.4 ns min after ref | the detector's clock to early is 0.53 to 1.2 ns, and early is sampled on the falling edge |
| reg_we, reg_addr, reg_wdata | 2.0 ns max, 0.5 ns min | register port, synchronous to ref |
| en, reg_reset_n | 2.0 ns max, 0.5 ns min | asynchronous assertion, release timed against ref |
| fine_t, fine_b | 0.1 ns max, 0 min, against ck_sd, 20 fF | the DCO's bank drivers are unclocked inverters that take the code as it stands, so a code that settles later in its cycle only moves its switching instant; every bank bit must settle before ck_sd's next edge, less 0.1 ns for the drivers and the wire |
| band, lock, cal_fail, reg_rdata | 2.0 ns max, 0 min, against ref, 20 fF | the band drivers in the DCO and the register read port |

OpenSTA has no -datapath_only, so the crossing's max delays use -ignore_clock_latency, which leaves out both clock paths in the same way. fb clocks only the Gray-coded counter of its rises, and ref samples that count and fb's own level through two-flop synchronisers, so ref and fb are declared asynchronous (set_clock_groups). The same declaration covers the release of the counter's reset from ref, which the counter tolerates because no count is used before the settle state has ended. The group also removes any bound on the skew between the Gray bits. The block is small enough that this skew stays well under a period, but the flow does not check it. ck_sd is not in a clock group, so that its crossing keeps the max delays above.

### Flow variables

| variable | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | reads the package and the modules in one pass, package first |
| VERILOG_FILES | rtl/*.sv, package first, without rtl/sky130_fd_sc_hd__*.sv | a simulation model of a kit cell in rtl/ is left out, so that synthesis takes the cell from the kit's library |
| ADDER_MAP_FILE | empty | adders reach ABC as gates instead of the kit's full-adder cells, as in the stock gcd design |
| ABC_AREA | 1 | ABC's area script: the speed script missed setup at the slow view by 0.07 ns on the lean logic before ck_sd |
| SYNTH_ARGS | not set | the stock script flattens by itself |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.6 | a sparser placement or a smaller core did not lower the router's violations |
| CORE_MARGIN | 4 µm | keeps the power grid's last met4 strap clear of the pins on the die's edge (failure note "Edge pins against the last power strap") |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1, 1 | a free site on either side of every cell, which shortens pin access and detailed routing |
| CTS_BUF_LIST | sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkbuf_8 | the clock tree of smaller buffers draws less power than the clkbuf_16 that CTS chooses by itself |
| CTS_ARGS | the stock arguments with -dont_use_dummy_load, and the buffer list again | CTS's dummy loads, inverters that balance the tree's branches and drive nothing, raised the ref tree's power from 1.93 to 2.55 mW (below) |
| TNS_END_PERCENT | 10 | setup repair works on the worst tenth of the failing endpoints, to bound its run time |
| FASTROUTE_TCL | flow/fastroute.tcl | the platform's 0.2 on every layer, and 0.7 on met1 |
| DETAILED_ROUTE_ARGS | -no_pin_access -verbose 1 -drc_report_iter_step 5 | detailed routing takes global routing's access points, so pin access runs once |
| SKIP_ANTENNA_REPAIR, POST_GLOBAL_ROUTE_TCL | 1, flow/global_route_post.tcl | the one antenna repair after global routing, with diodes alone and a 50 % ratio margin, in place of the stock repair |
| SKIP_ANTENNA_REPAIR_POST_DRT, POST_DETAIL_ROUTE_TCL | 1, flow/detail_route_post.tcl | antenna repair after detailed routing whose second routing pass runs pin access |
| NUM_CORES | 3 | set by flow/flow.py, which gives the report session three threads too, and OMP_WAIT_POLICY = PASSIVE with it |

SWAP_ARITH_OPERATORS is not set. The stock synthesis script then maps every wide adder through its own Kogge-Stone extra map. The detailed router's own pin access is skipped because it repeated global routing's, and a diode placed after detailed routing has no access point of global routing's (failure note "Pin access twice in the stock flow"). Antennas are therefore repaired after global routing with a 50 % ratio margin, and flow/detail_route_post.tcl repairs what is left after detailed routing with a routing pass that runs the full pin access again.

## Results with the ck_sd stage's timing fixes

The flow bench on the logic with the ck_sd stage's timing fixes (the entry's bank words decoded in the ref domain and registered on ck_sd, the carry registered, quarter-LSB levels, early sampled into a flip-flop of its own) and the constraints above (`signoff sim signoff/rioma.toml flow` in the integration worktree before the CI run; the README gives the CI run's figures):

| figure | value |
|---|---|
| route violations, antenna nets | 0, 0 |
| worst setup slack, slow view, ref / ck_sd / fb (ns) | +0.471 / +0.045 / +6.476 |
| worst hold slack (ns) | +0.108 |
| power at tt, worst of four references, tracking (mW) | 6.95 (5.15 ref, 1.66 ck_sd, 0.15 fb) |
| cells | 5,344 |

The first runs on the ck_sd logic missed setup at the slow view by 1.65 ns in the ck_sd stage (an adder's carry and the bank multiplexers in one cycle), by 1.58 ns across the crossing (the entry's decode behind the entry multiplexer, which ABC's area script had shared) and by 0.83 ns in the first ΣΔ stage (the residue sums that the decision only selected, which ABC merged so that the decision drove the adders' carry), and by 0.34 ns on the half-period path from the entry multiplexer into the sequencer. Each was mended in the RTL (doc/logic.md), and the bank pins' output delay was set from their consumer as above.

## Results

From the flow bench of commit fc903e6 (`signoff sim signoff/rioma.toml flow`), on the logic of commit 11c65ed, where the ΣΔ's second stage first runs on ck_sd. Figures are from the routed block with the parasitics that the flow extracted, and the power is from the simulated activity.

| figure | slow view | fast view | limit |
|---|---|---|---|
| route violations (one routed block) | 0 | 0 | 0 |
| nets over an antenna ratio | 0 | | |
| worst setup slack, 5 % derate (ns) | -1.600 | +0.508 | at least 0 |
| setup slack of paths into ref, ck_sd, fb (ns) | -0.833, -1.600, +5.742 | +2.866, +0.508, +8.388 | at least 0 |
| worst hold slack, 5 % derate (ns) | +0.184 | +0.068 | at least 0 |
| hold slack of paths into ref, ck_sd, fb (ns) | +0.184, +0.250, +0.820 | +0.102, +0.068, +0.189 | at least 0 |
| paths from ck_sd to ref | 0 | 0 | 0 |

Hold is met on every clock at both views. Setup fails at the slow view on three paths, two of them in the ck_sd stage, and meets at the fast view. None of them can be relieved by a constraint, because each is a true path of its clock or uses the crossing's whole budget.

| path | start | end | cells between the flip-flops | arrival, required (ns) | slack (ns) |
|---|---|---|---|---|---|
| ck_sd stage | dither.latest_second (ck_sd rise, dfrtp_2, 1.00 ns clock to output) | dither.thermometer[5] (ck_sd rise) | 12: the selection of the entry's shaped fraction, the 3-bit sum's carry, a buffer and the choice of neighbour | 4.16, 2.56 | -1.600 |
| crossing | sigma_delta.entry_b[22], the decision bit (ref fall, 0.95 ns clock to output) | dither.thermometer[5] (ck_sd rise), within the 3.0 ns max delay | 15: the level's selection by the decision, the upper neighbour's increment and thermometer decode, the choice of neighbour and of entry | 4.29, 2.72 | -1.58 |
| first ΣΔ stage | sigma_delta.entry_a[22], the decision bit (ref fall) | sigma_delta.level_down[5] (ref rise, half a period later) | 24: ABC has merged the two residue sums that the decision only selects between, so the decision runs through the adder's carry chain | 11.49, 10.66 | -0.83 |

These need changes in the RTL, which the flow cannot make:

- The crossing path loses most of its time in decoding the entry inside the ck_sd stage. If the ref domain writes each entry with the bank words of both neighbours already decoded and the decision already applied (it has the half period from ref's rising edge to the falling edge for it), the crossing is one choice of entry and one of neighbour.
- The ck_sd stage has 1.00 ns of clock to output and about 1.3 ns of logic left in a 2.44 ns period. The bank registers should see only the 3-bit sum's carry and one 2:1 choice. The selected entry's shaped fraction can then come from a ck_sd register of its own, and the choice of entry must move off the carry's path. Any added register stage moves the banks later by a ck_sd period, which the loop's delay budget has to take.
- The first stage's half-period path closes when the four residue sums are a module of their own with the keep_hierarchy attribute, so that ABC cannot fold the decision's selection into the adders. On the synthesized netlist at the slow view with ideal clocks, that path went from -1.09 to +2.08 ns, for about 430 more cells (ORFS synthesis of commit 11c65ed with the change, outside the repository).

| clock | buffers | clock gates | flip-flops | tree power, tracking at 100.0029 MHz (mW) |
|---|---|---|---|---|
| ref | 110 | 0 | 591 | 1.934 |
| ck_sd | 3 | 0 | 27 | 0.258 |
| fb | 6 | 0 | 15 | 0.074 |

Power at the typical view, worst window (tracking at 100.0029 MHz), in mW:

| domain | flip-flops | clock tree | combinational | total |
|---|---|---|---|---|
| ref | 2.522 | 1.934 | 0.846 | 5.302 |
| ck_sd | 0.541 | 0.258 | 0.775 | 1.574 |
| fb | 0.072 | 0.074 | 0.017 | 0.163 |
| all | 3.135 | 2.266 | 1.638 | 7.039 |

| reference (MHz) | 100.0000 | 100.0029 | 100.0058 | 100.0087 |
|---|---|---|---|---|
| tracking window (mW) | 6.74 | 7.04 | 6.81 | 6.52 |
| whole run (mW) | 6.52 | 6.73 | 6.57 | 6.36 |

logic_power is 7.04 mW against its 5 mW limit, and the row is unmet. The ck_sd stage adds 1.57 mW. Its 27 flip-flops and its tree take 0.80 mW at 400 MHz, and 0.78 mW goes to the gates that its flip-flops drive: the accumulator, the choices of entry and neighbour and the bank outputs with their 20 fF loads. The vectorless estimate is 11.40 mW. The block has 5,509 cells at the typical view, 42,548 µm² of cell area and 88,648 µm² of core. The netlist locks 1,259 to 1,261 cycles after enable at the four references.

The tree that CTS built by itself on the same logic (commit 40bc1e4, run the same way) held 146 clock buffers and 63 dummy loads on ref. The dummy loads are inverters that drive nothing and only balance the branches' load. Without them the ref tree has 110 buffers, and the block is otherwise the same:

| figure | with dummy loads (commit 40bc1e4) | without (commit fc903e6) |
|---|---|---|
| ref tree: cells, power (mW) | 209, 2.549 | 110, 1.934 |
| power, worst window (mW) | 7.53 | 7.04 |
| setup slack at the slow view: ck_sd, ref (ns) | -1.608, -1.128 | -1.600, -0.833 |
| hold slack at the fast view: ck_sd, ref (ns) | +0.059, +0.102 | +0.068, +0.102 |
| cells, route violations | 5,608, 0 | 5,509, 0 |

### Clock gating

The flip-flops that hold still in tracking are clocked every cycle, and ref's flip-flops and tree draw 4.46 of the 7.04 mW. The stock flow takes a clock gate that the RTL instantiates as the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1. Yosys's slang frontend resolves the instance against the cell that the flow has already read from the Liberty, CTS builds a subtree under each gate's output, and OpenSTA times the gate's enable with the cell's clock gating checks. The project's checks need the cell too, so a model of it goes in rtl/ (rtl/sky130_fd_sc_hd__dlclkp_1.sv). Under SYNTHESIS, which read_slang defines, the model is an empty module with the blackbox attribute, so Yosys's generic synthesis (`make synth-count`, tests/rtl/synth_check.py) counts one cell and infers no latch. Otherwise it is a latch that holds GATE while CLK is high, for Icarus and Verilator. flow/config.mk leaves the model out of VERILOG_FILES. The stock mechanism of the platform (OPENROAD_CLKGATE through CLKGATE_MAP_FILE) works too, but it maps to an ungated wire unless VERILOG_DEFINES sets OPENROAD_CLKGATE, and its module would need the same model in rtl/.

The change tried here gates the register block: each of its twelve writable words gets its own clock gate, open in the cycle that writes the word, and its flip-flops lose their write enables. The read register and every other flip-flop keep the ungated clock, and no register changes its function. A register write now has to set up the port while the clock is low, as the kit's cell requires. tests/rtl/ctrl_tb.sv set reg_we in the same step as the rising edge, so its write task now waits a nanosecond first. The change is not on this branch. Runs of the flow bench on a copy of the tree with the change applied, with the settings of commits 40bc1e4 and fc903e6, gave:

| figure | fc903e6 | fc903e6, register block gated | 40bc1e4 | 40bc1e4, register block gated |
|---|---|---|---|---|
| power, worst window (tracking at 100.0029 MHz, mW) | 7.04 | 6.23 | 7.53 | 6.74 |
| of it ref flip-flops, ref tree, ref logic (mW) | 2.522, 1.934, 0.846 | 1.982, 1.758, 0.835 | 2.517, 2.549, 0.779 | 1.981, 2.179, 0.831 |
| of it ck_sd domain (mW) | 1.574 | 1.502 | 1.515 | 1.588 |
| whole run, worst reference (mW) | 6.73 | 5.93 | 7.26 | 6.42 |
| tracking window at the four references (mW) | 6.74, 7.04, 6.81, 6.52 | 5.93, 6.23, 6.00, 5.71 | 7.27, 7.53, 7.33, 7.06 | 6.41, 6.74, 6.48, 6.17 |
| cells at the typical view | 5,509 | 5,283 | 5,608 | 5,367 |
| ref tree: buffers, clock gates | 110, 0 | 135, 12 | 209, 0 | 225, 12 |
| setup at the slow view: ck_sd stage, crossing, first stage (ns) | -1.600, -1.58, -0.83 | -1.45, -1.82, -1.16 | -1.608, -1.58, -1.13 | -1.44, -1.69, -0.95 |
| worst hold slack, fast view (ns) | +0.068 | +0.068 | +0.059 | +0.071 |
| route violations, antenna nets | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| generic Yosys cells (`make synth-count`) | 4,004 | 4,024 | 4,004 | 4,024 |

The gated runs' reports were read with the readers of commit fc903e6. The gates' enable paths meet setup by 5.02 ns and hold by 0.31 ns at the slow view (gated run with the settings of fc903e6). On commit 11c65ed, the logic benches (tests/rtl/run.py) pass and fail the same checks with the change as without it, and the model runs the same in Icarus and Verilator (tests/test_model.py, test_icarus_and_verilator_run_the_same_noisy_model). The gating saves 0.81 mW, which leaves the row 1.23 mW over its limit. The three setup failures move by up to 0.33 ns between placements, and the gating neither causes nor cures them. The next largest still group is the sequencer's counters and held codes (194 flip-flops before ck_sd), whose enables lie deeper in its state machine.

## Variables compared

These runs were made on the logic before the ΣΔ moved to ck_sd, with ref and fb alone, and chose the settings that the flow still uses.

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

The stages of the flow bench of commit fc903e6 beside those of run passive, the last run before ck_sd (logic of commit e603e8b), and of the gated register block with the same settings. All of them shared the machine with other work at a load of seven to ten on eight cores.

| stage | run passive, CPU, wall (min) | commit fc903e6, CPU, wall (min) | register block gated, CPU, wall (min) |
|---|---|---|---|
| synthesis | 0.30, 0.40 | 0.17, 0.17 | 0.17, 0.17 |
| floorplan | 0.93, 0.93 | 0.24, 0.21 | 0.24, 0.20 |
| placement | 1.56, 1.81 | 1.03, 0.91 | 0.80, 0.69 |
| clock tree | 0.59, 0.57 | 1.29, 0.89 | 1.72, 1.08 |
| global routing | 3.26, 2.02 | 3.74, 2.24 | 3.95, 2.34 |
| detailed routing | 15.94, 7.02 | 6.73, 3.58 | 11.76, 5.62 |
| fill and final report | 0.72, 0.65 | 0.51, 0.46 | 0.44, 0.40 |
| activity run | 0.18, 0.30 | 0.60, 0.96 | 0.64, 0.98 |
| report session | 0.29, 0.23 | 0.37, 0.33 | 0.36, 0.30 |
| in all | 24.42, 14.79 | 15.10, 10.17 | 20.8, 12.2 |

The activity runs take three to four times as long as before, because the plant wakes every four DCO cycles, but at 0.6 CPU-minutes for the four references they are a small part of the bench. Detailed routing decides the total. On commit fc903e6 it reached zero violations in four iterations with no antenna repair after it, while the gated block needed the repair and its second routing pass.
