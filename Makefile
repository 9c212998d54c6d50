SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=
RTL := rtl/runrc_cal.sv

.PHONY: all rtl ladder layout layout_plot test unit signoff demo pending clean

all: rtl layout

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

# DRAWN CORE
# Magic reports a script error and still exits 0, so the log is searched and
# the GDS removed first.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CELLS := cells/runrc_core.spice cells/ladder.spice cells/ramp.spice cells/comp_hi.spice cells/comp_lo.spice

layout: build/layout/runrc_core.gds

build/layout/runrc_core.gds: layout/runrc_core.tcl $(CORE_CELLS)
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) layout/runrc_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -q "^Error" build/layout/magic.log || [ ! -s $@ ]; then grep -A2 "^Error" build/layout/magic.log; rm -f $@; exit 1; fi

layout_plot: build/layout/runrc_core.gds
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=doc/plots/runrc_core.png

# TESTS
test: unit signoff pending

unit: rtl build/ladder.spice
	diff -q build/ladder.spice cells/ladder.spice || { echo "cells/ladder.spice is not what tools/ladder_taps.tcl writes"; exit 1; }
	tclsh tests/run.tcl

# Every configuration in signoff/ except the included limits.
signoff: rtl layout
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
