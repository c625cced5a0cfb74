# Logic flow

rioma_ctrl goes through the kit's stock OpenROAD-flow-scripts on the sky130hd platform, from the SystemVerilog in rtl/ to a routed block. flow/flow.py runs the flow with flow/config.mk and flow/rioma_ctrl.sdc in a work folder of its own, never in the flow's installation. It then opens the routed database in one more OpenROAD session (flow/report.tcl) with the parasitics that the flow extracted, and writes the worst slack of each corner, the area and the power at typical.

![Routed rioma_ctrl, metal layers only](plots/logic_layout.png)

flow/plot_layout.py draws the plot from the flow's GDS with KLayout's renderer, showing the routing layers and the cell boundary.

## Running it

| command | what it does |
|---|---|
| `make flow` | runs the flow in build/flow and redraws doc/plots/logic_layout.png |
| `signoff sim signoff/rioma.toml flow` | runs the flow bench once in signoff's own folder |
| `python3 -m pytest -q tests/test_flow.py` | tests the report reader on the excerpts in tests/cases/flow_* |

The flow bench has no corners of signoff's, because the flow times its own slow and fast corners in one run. It prints three figures, which the rows route_violations, setup_slack and hold_slack judge:

| figure | source |
|---|---|
| route_violations | violations left after the last iteration of detailed routing (5_2_route.log) |
| setup_slack_ns | worst setup, recovery and other late checks over both corners, 5 % derate (flow_timing.rpt) |
| hold_slack_ns | worst hold, removal and other early checks over both corners, 5 % derate (flow_timing.rpt) |

The bench fails when the flow or the report session fails, when a report is missing, when either corner or either slack is missing, when a line does not parse, and when a corner has no timed path. The work folder keeps every log, the flow's own reports and three of ours under reports/sky130hd/rioma_ctrl/base: flow_timing.rpt, flow_paths.rpt (the worst path of each group at each corner) and flow_typical.rpt.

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

fb clocks only the two Gray-coded edge counters, and ref samples them through two-flop synchronisers, so the two clocks are declared asynchronous (set_clock_groups). The same declaration covers the release of the counters' reset from ref, which the counters tolerate because no count is used before the settle state has ended. The group also removes any bound on the skew between the Gray bits. The block is small enough that this skew stays well under a period, but the flow does not check it.

### Flow variables

| variable | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | reads the package and the modules in one pass, package first |
| SYNTH_ARGS | -flatten -noabc | keeps yosys's parallel-prefix adders, as noted in the logic's failure notes |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.6 | at 60 % global routing stopped on congestion |
| TNS_END_PERCENT | 10 | setup repair works on the worst tenth of the failing endpoints, to bound its run time |
| NUM_CORES | 4 | set by flow/flow.py, so that detailed routing does not set the length of the CI run |

## Results

The flow bench of the CI run of commit bbaa737 (a fresh run from synthesis, four threads, with a release run of the same commit beside it) gave 0 route violations, -2.49 ns of setup slack at slow and +3.00 ns at fast, and +0.268 ns of hold slack at slow and +0.098 ns at fast. The typical view there holds 7,598 cells with 69,216 µm² of cell area in a 150,487 µm² core, and the vectorless power at tt is 11.0 mW (sequential 3.4, combinational 4.5, clock tree 3.1). The bench took 103.2 CPU-minutes and 50.1 minutes of wall time. That commit holds the sequencer's walk-back change, which the run below does not.

From the flow run of commit d453dec's settings in build/flow (extracted layout of the logic, RCX parasitics). Stages up to global routing ran on one thread. Detailed routing first ran with `-no_pin_access` and failed (doc/failures/flow-pin-access.md), and the run was then resumed at detailed routing with the committed settings on two threads. The report session's figures agree with the flow's own final report (worst setup -2.02 ns).

| figure | slow | fast | worst | limit |
|---|---|---|---|---|
| detailed-route violations | | | 0 | 0 |
| setup slack (ns), 5 % derate | -2.018 | +2.981 | -2.018 | 0 |
| hold slack (ns), 5 % derate | +0.224 | +0.107 | +0.107 | 0 |

| figure at typical (tt_025C_1v80) | value |
|---|---|
| standard cells, without fill and taps | 7,875 |
| cell area | 70,839 µm² |
| core area at 40 % utilization | 151,904 µm² |
| power, ref and fb at 100 MHz | 19.5 mW (sequential 4.3, combinational 11.8, clock tree 3.4) |

The power is a vectorless estimate from OpenSTA. early toggles in half the reference cycles, the register port and the resets stay still, and every other node takes the activity that OpenSTA propagates through the cells from its inputs and registers. That propagation treats the wide adders' inputs as random, while in tracking only the low bits of the integrator move, so the figure is likely high. No simulation-based activity was used.

### Open setup paths

The setup slack misses by 2.0 ns at the slow corner on true single-cycle paths of ref in the logic, which the SDC cannot relieve. The worst ends at sequencer.walk_shift, which takes the product trim_count × band_step every cycle through a tree of full adders. The others end at the edge counter's count (Gray decode, two differences and a saturating sum in one cycle), at sequencer.forced_code and at the lock detector. flow_paths.rpt in the run folder lists the worst path of each group. The logic must shorten these paths (for example by registering the product, or by counting in two cycles), and until then the setup_slack row stays open.

## Run time

The same run's stage logs add up to 69.2 CPU-minutes and 43.9 minutes of wall time, far over the 5 to 8 CPU-minutes that the flow may take in CI.

| stage | CPU minutes | wall minutes |
|---|---|---|
| synthesis | 0.5 | 0.5 |
| floorplan, placement and clock tree | 3.0 | 3.0 |
| global routing, 583 s of it pin access (one thread) | 12.2 | 12.2 |
| detailed routing, two pin access passes and seven iterations in all (two threads) | 52.7 | 27.5 |
| fill, GDS merge and final report | 0.8 | 0.6 |
| report session (flow/report.tcl) | | 0.3 |

The failed first pass of detailed routing took another 39.7 CPU-minutes and is not counted. Pin access and the router's first iterations (4,519 violations, mostly met1 shorts) take most of the time. With 9,889 instances the logic is large for the flow's share, so the run time stands as an open item.
