# ----------------------------------------------------------------------------
# Makefile    Wealdo build, sizing, demo and checks
# ----------------------------------------------------------------------------

PYTHON ?= .venv/bin/python

.PHONY: all build size test demo check clean

all: build

# sequencer for ngspice d_cosim
build: build/wealdo_seq.vvp

build/wealdo_seq.vvp: rtl/wealdo_seq.sv
	mkdir -p build
	iverilog -g2012 -P wealdo_seq.CLOCK_MHZ=1 -o $@ $<

size:
	$(PYTHON) -m sizing.size

test:
	$(PYTHON) -m pytest -q tests

demo: build
	signoff sim signoff/wealdo.toml system --corner tt

check:
	bash .ci/run

clean:
	rm -rf build
