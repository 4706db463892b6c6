# ----------------------------------------------------------------------------
# Makefile    Wealdo build, sizing, demo and checks
# ----------------------------------------------------------------------------

PYTHON ?= .venv/bin/python

.PHONY: all build layout figures size test sequencer flow sequencer-figure model-records demo plots check clean

all: build

# sequencer for ngspice d_cosim, and the core layout
build: build/wealdo_seq.vvp layout

build/wealdo_seq.vvp: rtl/wealdo_seq.sv
	mkdir -p build
	iverilog -g2012 -P wealdo_seq.CLOCK_MHZ=1 -o $@ $<

# sequencer testbench and reset test, in Icarus
SEQ_OUT ?= build/sequencer
sequencer:
	mkdir -p $(SEQ_OUT)
	iverilog -g2012 -o $(SEQ_OUT)/tb.vvp rtl/wealdo_seq.sv rtl/wealdo_seq_tb.sv
	iverilog -g2012 -o $(SEQ_OUT)/reset_tb.vvp rtl/wealdo_seq.sv rtl/wealdo_seq_reset_tb.sv
	vvp -n $(SEQ_OUT)/tb.vvp
	vvp -n $(SEQ_OUT)/reset_tb.vvp

# sequencer through the kit's OpenROAD flow, with its slack
FLOW_OUT ?= build/flow
flow:
	bash flow/run.sh $(FLOW_OUT)

# routed sequencer picture for the datasheet
sequencer-figure: flow
	$(PYTHON) layout/plot.py $(FLOW_OUT)/orfs/results/ihp-sg13g2/wealdo_seq/base/6_final.gds \
		--cell wealdo_seq --output doc/figures/sequencer_layout.png

# model against the transistors at the five corners, and at the temperature
# ends at typical, with the records and curves of the datasheet
RECORDS ?= build/model_records
model-records: build
	signoff sim signoff/wealdo.toml model --corner tt,slow,fast,slow_hot,fast_cold --out $(RECORDS)/corners
	signoff sim crossings/crossings.toml model --corner typical_cold,typical_hot --out $(RECORDS)/temperature
	$(PYTHON) -m model.records $(RECORDS) --figures

# core layout from the core netlists
# The kit's PCell library writes and removes fixed-name files under TMPDIR,
# so every KLayout run that places PCells gets a folder of its own.
LAYOUT_OUT ?= build/layout
layout:
	mkdir -p $(LAYOUT_OUT)
	scratch=$$(mktemp -d) && \
	TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		klayout -zz -t -rd output=$(LAYOUT_OUT)/wealdo_core.gds -r layout/core.py; \
	status=$$?; rm -rf $$scratch; exit $$status

# core layout picture for the datasheet
figures: layout
	$(PYTHON) layout/plot.py

size:
	$(PYTHON) -m sizing.size

test:
	$(PYTHON) -m pytest -q tests

demo: build
	signoff sim signoff/wealdo.toml system --corner tt

# datasheet curves from the tt runs, written to doc/figures
plots: build
	signoff sim signoff/wealdo.toml startup --corner tt
	signoff sim signoff/wealdo.toml load_step --corner tt
	signoff sim signoff/wealdo.toml psrr --corner tt --at vdd=3.6
	signoff sim signoff/wealdo.toml loop --corner tt --at vdd=3.6
	$(PYTHON) doc/plots.py

check:
	bash .ci/run

clean:
	rm -rf build
