# Rioma build, tests and runs

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := signoff/rioma.toml signoff/rioma_frontend.toml
export TMPDIR := /tmp

.PHONY: all setup build test loop loop-full plots signoff clean dco-tables model-build model rx-sizing flow

all: build

# BUILD
RTL := rtl/rioma_pkg.sv $(filter-out rtl/rioma_pkg.sv,$(wildcard rtl/*.sv))
COSIM := build/rtl/rioma_cosim.vvp
SETTLING := build/rtl/rioma_settling_cosim.vvp

build: $(COSIM) $(SETTLING) layout

# LAYOUT
# Magic exits 0 after a script error, so the target checks for the GDS that the script's last
# step writes.
.PHONY: layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
EXTRACTION := build/layout/frontend_extracted.spice
layout: build/layout/frontend.gds $(EXTRACTION)

build/layout/frontend.gds: layout/frontend.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/frontend.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/frontend.tcl < /dev/null > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@if grep -q "^Error" build/layout/magic.log || [ ! -s $@ ]; then tail -20 build/layout/magic.log; rm -f $@; exit 1; fi

# Both configurations simulate this netlist. An empty extraction lets signoff extract the GDS with
# Magic, and each finger that Magic writes as a device of its own is merged back into one with m.
$(EXTRACTION): build/layout/frontend.gds layout/merge_fingers.py circuits/frontend.spice circuits/rx.spice circuits/bbpd.spice
	signoff extract signoff/rioma.toml -D extraction= --out build/layout/extract --to build/layout/magic frontend
	$(PYTHON) layout/merge_fingers.py build/layout/magic/frontend.spice $@

$(COSIM): $(RTL) rtl/cosim/rioma_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s rioma_cosim $(RTL) rtl/cosim/rioma_cosim.sv

$(SETTLING): $(RTL) rtl/cosim/rioma_cosim.sv rtl/cosim/rioma_oscillator_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s rioma_settling_cosim $(RTL) rtl/cosim/rioma_cosim.sv rtl/cosim/rioma_oscillator_cosim.sv

# LOGIC CHECKS
.PHONY: rtl-test loop-bench override-sweep cosim-smoke standin synth-count synth-check
rtl-test:
	$(PYTHON) tests/rtl/run.py

loop-bench:
	$(PYTHON) tests/rtl/run.py loop_tb

# Code override releases at 12 release phases: after lock at tt, slow and fast, and in each
# start-up state at tt, one simulation a sweep, outside CI. Each log ends with the bench's DONE line.
SWEEP_DIR := build/override_sweep
SWEEPS := override-tt override-slow override-fast $(addprefix state-,SETTLE SEARCH ACQUIRE TRIM_WAIT TRIM_COUNT TRIM_END REACQUIRE LADDER)
SWEEP_LOGS := $(SWEEPS:%=$(SWEEP_DIR)/%.log)

override-sweep: $(SWEEP_LOGS)
	@grep -h "^INFO release phase sweep\|^PASS release\|^FAIL release" $(SWEEP_LOGS)
	@! grep -L "^DONE " $(SWEEP_LOGS) | grep . || (echo "override-sweep: a sweep above did not finish"; exit 1)
	@! grep -h "^FAIL " $(SWEEP_LOGS) | grep . || (echo "override-sweep: a sweep above failed"; exit 1)

$(SWEEP_DIR)/loop_tb.vvp: $(RTL) model/rioma_plant.sv tests/rtl/loop_tb.sv tests/rtl/check.svh
	@mkdir -p $(SWEEP_DIR)
	iverilog -g2012 -Wall -Wno-timescale -I tests/rtl -o $@ -s loop_tb $(RTL) model/rioma_plant.sv tests/rtl/loop_tb.sv

$(SWEEP_DIR)/override-%.log: $(SWEEP_DIR)/loop_tb.vvp
	vvp -n $< +cases=tests/cases "+only=sweep override $*" > $@ 2>&1

$(SWEEP_DIR)/state-%.log: $(SWEEP_DIR)/loop_tb.vvp
	vvp -n $< +cases=tests/cases "+only=sweep state $*" > $@ 2>&1

cosim-smoke: $(COSIM)
	ngspice -b tests/cases/cosim_smoke.sp

standin:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o build/rtl/rioma_standin.vvp -s rioma_standin $(RTL) model/standin/rioma_standin.sv
	vvp -n build/rtl/rioma_standin.vvp

synth-count:
	yosys -p "read_slang $(RTL); synth -top rioma_ctrl; stat"

synth-check:
	$(PYTHON) tests/rtl/synth_check.py --budget 3500

# MODEL
MODEL := build/model/rioma_model.vvp

model-build: $(MODEL)

$(MODEL): $(RTL) model/rioma_plant.sv model/rioma_model.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s rioma_model $(RTL) model/rioma_plant.sv model/rioma_model.sv

model: setup model-build
	signoff sim signoff/rioma.toml model --corner tt

# TESTS
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: setup build
	$(PYTHON) -m pytest -q tests

# MAIN JOB
loop: setup build
	signoff sim signoff/rioma.toml loop --corner tt --out build/loop/tt
	$(PYTHON) benches/plot_loop.py build/loop/tt/spec/loop/tt doc/plots/lock_tt.png

# The whole transistor loop through lock and the phase step takes well over half an hour a corner.
CORNER ?= tt
# signoff reports the loop rows as not measured here, because this run prints its own figures,
# so the target passes on the run's full_locked alone.
loop-full: setup build
	-RIOMA_LOOP_RUN=full signoff sim signoff/rioma.toml loop --corner $(CORNER) --out build/loop-full/$(CORNER)
	grep -h "loop bench:" build/loop-full/$(CORNER)/spec/loop/$(CORNER)/command.log
	grep -q "^full_locked = 1" build/loop-full/$(CORNER)/spec/loop/$(CORNER)/command.log

# SIGN-OFF
signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# DCO TABLES
# Tables of the logic and model benches, from dco bench runs at the corners and at both ends of
# the temperature range at tt.
TABLE_RUNS := build/dco_tables
dco-tables:
	signoff sim signoff/rioma.toml dco --corner tt --out $(TABLE_RUNS)/tt
	signoff sim signoff/rioma.toml dco --corner slow --out $(TABLE_RUNS)/slow
	signoff sim signoff/rioma.toml dco --corner fast --out $(TABLE_RUNS)/fast
	signoff sim signoff/rioma.toml dco --corner tt --at temp=-40 --out $(TABLE_RUNS)/cold
	signoff sim signoff/rioma.toml dco --corner tt --at temp=125 --out $(TABLE_RUNS)/hot
	$(PYTHON) benches/dco_table.py $(TABLE_RUNS)/tt/spec/dco/tt tt --source "tt, 1.8 V, 25 C"
	$(PYTHON) benches/dco_table.py $(TABLE_RUNS)/slow/spec/dco/slow slow --source "slow, ss, 1.71 V, 125 C"
	$(PYTHON) benches/dco_table.py $(TABLE_RUNS)/fast/spec/dco/fast fast --source "fast, ff, 1.89 V, -40 C"
	$(PYTHON) benches/dco_table.py "$(TABLE_RUNS)/cold/spec/dco/tt_temp_-40.0" cold --source "tt, 1.8 V, -40 C"
	$(PYTHON) benches/dco_table.py "$(TABLE_RUNS)/hot/spec/dco/tt_temp_125.0" hot --source "tt, 1.8 V, 125 C"

# RECEIVER SIZING
# About 45 minutes on five cores. Results stay in build/rx_sizing.
rx-sizing: setup
	$(PYTHON) benches/rx_sizing.py grid
	$(PYTHON) benches/rx_sizing.py pick
	$(PYTHON) benches/rx_sizing.py table
	$(PYTHON) benches/rx_sizing_check.py
	$(PYTHON) benches/rx_sizing_plot.py doc/plots/rx_sizing.png

# CROSSINGS
# Each block's shortest bench once at the four crossings of crossings/rioma_crossings.toml, two
# simulations at a time, outside CI. signoff judges every figure that has a row. A run folder holds
# signoff's output, and its .log and .cpu files beside it hold the printed figures and the CPU time.
.PHONY: crossings crossing-runs
CROSSING_CONFIG := crossings/rioma_crossings.toml
CROSSING_CORNERS := slow_cold fast_hot slow_rc_low fast_rc_high
CROSSING_BENCHES := dco rx bbpd div obuf bias
CROSSING_DIR := build/crossings
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(CROSSING_DIR)/$(bench)/$(corner).log))

crossings: build
	rm -rf $(CROSSING_DIR)
	git rev-parse --short HEAD > $(CROSSING_DIR).commit
	-$(MAKE) --no-print-directory -k -j2 crossing-runs
	@for log in $(CROSSING_LOGS); do echo "$$log ($$(cat $${log%.log}.cpu) CPU-s)"; grep -hv "^Not a sign-off" $$log; done
	@! grep -L "^rc = 0$$" $(CROSSING_LOGS) | grep . || (echo "crossings: a run above failed"; exit 1)
	@! grep -h "^row " $(CROSSING_LOGS) | grep -v ", met " || (echo "crossings: a row above is not met"; exit 1)

crossing-runs: $(CROSSING_LOGS)

# No mismatch samples here, so obuf gives its plain duty. One core a run keeps the two obuf rows
# from adding a third simulation.
$(CROSSING_DIR)/%.log:
	@mkdir -p $(dir $@)
	/usr/bin/time -f "%U %S" -o $(@:.log=.time) signoff sim $(CROSSING_CONFIG) $(word 1,$(subst /, ,$*)) --corner $(notdir $*) --samples 0 -j 1 --out $(@:.log=) > $@ 2>&1; echo "rc = $$?" >> $@
	tail -1 $(@:.log=.time) | awk '{printf "%.0f\n", $$1 + $$2}' > $(@:.log=.cpu)

# FLOW
# The logic through the kit's stock OpenROAD flow, then the plot of the routed block.
flow:
	$(PYTHON) flow/flow.py --out build/flow
	$(PYTHON) flow/plot_layout.py build/flow doc/plots/logic_layout.png
