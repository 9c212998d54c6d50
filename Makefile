SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=
RTL := rtl/runrc_cal.sv

.PHONY: all rtl ladder test unit signoff demo pending clean

all: rtl

# LOGIC
rtl: build/rtl/runrc_cal.vvp build/rtl/runrc_cal_tb.vvp

build/rtl/runrc_cal.vvp: rtl/runrc_cal_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s runrc_cal_cosim -o $@ $^ $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

build/rtl/runrc_cal_tb.vvp: tests/rtl/runrc_cal_tb.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s runrc_cal_tb -o $@ $^ $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

# GENERATED LADDER
ladder:
	tclsh tools/ladder_taps.tcl > cells/ladder.spice

build/ladder.spice: tools/ladder_taps.tcl
	@mkdir -p $(@D)
	tclsh tools/ladder_taps.tcl > $@

# TESTS
test: unit signoff pending

unit: rtl build/ladder.spice
	diff -q build/ladder.spice cells/ladder.spice || { echo "cells/ladder.spice is not what tools/ladder_taps.tcl writes"; exit 1; }
	tclsh tests/run.tcl

# Every configuration in signoff/ except the included limits.
signoff: rtl
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    echo "--- signoff run $$config"; signoff run $$config; done

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

# DEMO
demo: rtl
	signoff sim signoff/runrc.toml startup_cal --corner tt

clean:
	rm -rf build
