# Rioma build, tests and runs

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := signoff/rioma.toml signoff/rioma_frontend.toml
export TMPDIR := /tmp

.PHONY: all build test loop plots signoff clean

all: build

# BUILD
build:
	@mkdir -p build

# TESTS
test: build
	$(PYTHON) -m pytest -q tests

# MAIN JOB
loop: build
	signoff sim signoff/rioma.toml loop --corner tt

# SIGN-OFF
signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
