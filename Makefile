# Rioma build, tests and runs

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := signoff/rioma.toml signoff/rioma_frontend.toml
export TMPDIR := /tmp

.PHONY: all setup build test loop loop-full plots signoff clean

all: build

# BUILD
RTL := rtl/rioma_pkg.sv $(filter-out rtl/rioma_pkg.sv,$(wildcard rtl/*.sv))
COSIM := build/rtl/rioma_cosim.vvp
SETTLING := build/rtl/rioma_settling_cosim.vvp

build: $(COSIM) $(SETTLING)

$(COSIM): $(RTL) rtl/cosim/rioma_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s rioma_cosim $(RTL) rtl/cosim/rioma_cosim.sv

$(SETTLING): $(RTL) rtl/cosim/rioma_cosim.sv rtl/cosim/rioma_oscillator_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s rioma_settling_cosim $(RTL) rtl/cosim/rioma_cosim.sv rtl/cosim/rioma_oscillator_cosim.sv

# LOGIC CHECKS
.PHONY: rtl-test cosim-smoke standin synth-count
rtl-test:
	$(PYTHON) tests/rtl/run.py

cosim-smoke: $(COSIM)
	ngspice -b tests/cases/cosim_smoke.sp

standin:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o build/rtl/rioma_standin.vvp -s rioma_standin $(RTL) model/standin/rioma_standin.sv
	vvp -n build/rtl/rioma_standin.vvp

synth-count:
	yosys -p "read_slang $(RTL); synth -top rioma_ctrl; stat"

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
loop-full: setup build
	RIOMA_LOOP_RUN=full signoff sim signoff/rioma.toml loop --corner $(CORNER) --out build/loop-full/$(CORNER); \
	status=$$?; grep -h "loop bench:" build/loop-full/$(CORNER)/spec/loop/$(CORNER)/command.log; exit $$status

# SIGN-OFF
signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
