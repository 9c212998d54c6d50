SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=
RTL := rtl/runrc_cal.sv

.PHONY: all rtl model ladder layout layout_plot flow test unit signoff demo pending clean crossings crossing-runs crossings-doc mismatch-record drift-record model-params records-doc drawn-gap

all: rtl model layout flow

# LOGIC
rtl: build/rtl/runrc_cal.vvp build/rtl/runrc_cal_tb.vvp build/rtl/runrc_logic_tb.vvp

build/rtl/runrc_cal.vvp: rtl/runrc_cal_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s runrc_cal_cosim -o $@ $^ $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

build/rtl/runrc_cal_tb.vvp: tests/rtl/runrc_cal_tb.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s runrc_cal_tb -o $@ $^ $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

build/rtl/runrc_logic_tb.vvp: tests/rtl/runrc_logic_tb.sv model/runrc_osc.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s runrc_logic_tb -o $@ $^ $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

# MODEL
model: build/model/runrc_osc_run.vvp build/model/runrc_osc_tb.vvp

build/model/runrc_osc_run.vvp: benches/model_run.sv model/runrc_osc.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s runrc_osc_run -o $@ $^

build/model/runrc_osc_tb.vvp: tests/model/runrc_osc_tb.sv model/runrc_osc.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s runrc_osc_tb -o $@ $^

# LOGIC FLOW
# The stock ORFS flow of runrc_cal into build/flow/ (flow/flow.tcl), and its
# final netlist as the kit's cells for the supply bench.
FLOW_RESULTS := build/flow/results/sky130hd/runrc_cal/base
LOGIC_PORTS := clk_ref rst_n osc cal_en $(foreach bit,0 1 2 3 4 5,code_in$(bit)) \
    $(foreach bit,0 1 2 3 4 5,trim$(bit)) cal_done vdd vss

flow: $(FLOW_RESULTS)/6_final.odb build/flow/runrc_cal.spice

$(FLOW_RESULTS)/6_final.odb: $(wildcard flow/*) $(RTL)
	PDK_ROOT=$(PDK_ROOT) tclsh flow/flow.tcl

build/flow/runrc_cal.spice: $(FLOW_RESULTS)/6_final.odb tools/netlist_spice.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh tools/netlist_spice.tcl $(FLOW_RESULTS)/6_final.v "$(LOGIC_PORTS)" > $@.part
	mv $@.part $@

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
	$(MAGIC) tools/layout_png.tcl $< doc/plots/runrc_core.png < /dev/null > build/layout/plot.log 2>&1
	@if grep -q "^Error" build/layout/plot.log || ! grep -q "pixels$$" build/layout/plot.log; then tail -5 build/layout/plot.log; exit 1; fi

# TESTS
test: unit signoff pending

unit: rtl model build/records/model_records_tb.vvp build/ladder.spice
	diff -q build/ladder.spice cells/ladder.spice || { echo "cells/ladder.spice is not what tools/ladder_taps.tcl writes"; exit 1; }
	tclsh tests/run.tcl

# Every configuration in signoff/ except the included limits.
signoff: rtl model layout flow
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    echo "--- signoff run $$config"; signoff run $$config; done

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

# DEMO
demo: rtl
	signoff sim signoff/runrc.toml startup_cal --corner tt

# RECORDS
# Runs kept out of CI, on the crossing corners of records/runrc_records.toml
# and with fixed seeds. Each run has its own folder under build/records/ and
# tools/records.tcl writes the results into doc/. CORES bounds the ngspice
# processes at once. SAMPLES shortens the seeded records for a test, and
# signoff takes 2 or more.
CORES ?= 2
SAMPLES ?=
RECORDS := records/runrc_records.toml
CROSSINGS := ss_cold_lowrc ff_hot_lowvdd ff_hot_highrc sf_hot_lowvdd fs_cold_lowvdd
PASSIVE_CROSSINGS := ss_cold_lowrc ff_hot_highrc
CROSSING_BENCHES := ptat_ac ptat_start follower_ac ladder_dc delay mismatch

# The two calibrations come first, because they are the longest runs.
CROSSING_RUNS := $(foreach corner,$(PASSIVE_CROSSINGS),build/records/crossings/$(corner)/startup_cal) \
    $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/records/crossings/$(corner)/$(bench)))

crossings: rtl layout
	rm -rf build/records/crossings
	tclsh tools/records.tcl stamp build/records/crossings
	$(MAKE) --no-print-directory -j$(CORES) crossing-runs
	$(MAKE) --no-print-directory crossings-doc

crossing-runs: $(addsuffix .status,$(CROSSING_RUNS))

# --samples 0 leaves out the mismatch rows, so the whole circuit runs once
# with nominal devices.
build/records/crossings/%.status:
	tclsh tools/records.tcl run build/records/crossings/$* $(RECORDS) $(notdir $*) $(patsubst %/,%,$(dir $*)) 1 \
	    $(if $(filter mismatch,$(notdir $*)),0,"")

crossings-doc:
	tclsh tools/records.tcl crossings doc/crossings.md $(CROSSING_RUNS)

mismatch-record: rtl layout
	rm -rf build/records/mismatch
	tclsh tools/records.tcl stamp build/records/mismatch
	tclsh tools/records.tcl run build/records/mismatch/run $(RECORDS) mismatch ss_cold,ff_hot $(CORES) "$(SAMPLES)"
	$(MAKE) --no-print-directory records-doc

drift-record: rtl layout
	rm -rf build/records/drift
	tclsh tools/records.tcl stamp build/records/drift
	tclsh tools/records.tcl run build/records/drift/run $(RECORDS) drift tt,ss_cold $(CORES) "$(SAMPLES)"
	$(MAKE) --no-print-directory records-doc

# The whole circuit at code 32 with the core as schematic and as drawn, at the
# three corners, through the model bench (doc/drawn_gap.md).
drawn-gap: rtl model layout
	rm -rf build/records/gap
	tclsh tools/records.tcl stamp build/records/gap
	tclsh tools/records.tcl run build/records/gap/schematic signoff/runrc.toml "model --schematic" tt,ss_cold,ff_hot $(CORES) ""
	tclsh tools/records.tcl run build/records/gap/extracted signoff/runrc.toml model tt,ss_cold,ff_hot $(CORES) ""
	tclsh tools/records.tcl gap doc/drawn_gap.md build/records/gap/schematic build/records/gap/extracted

# Parameter files of the model at the three corners, committed.
MODEL_CORNERS := tt ss_cold ff_hot

model-params: rtl model layout
	rm -rf build/records/model
	mkdir -p model/params
	$(MAKE) --no-print-directory -j$(CORES) $(addprefix build/records/model/,$(addsuffix .done,$(MODEL_CORNERS)))

build/records/model/%.done:
	@mkdir -p $(@D)
	signoff sim $(RECORDS) model_params --corner $* -j 1 --out build/records/model/$* > build/records/model/$*.log 2>&1 || { tail -3 build/records/model/$*.log; exit 1; }
	@grep -q "err_pct" build/records/model/$*.log || { tail -3 build/records/model/$*.log; exit 1; }
	touch $@

records-doc:
	tclsh tools/records.tcl records doc/records.md build/records/mismatch/run build/records/drift/run

# MODEL RECORDS
# The model under runrc_cal in Icarus on the parameter files in model/params/,
# one corner after another on one core. tools/model_records.tcl writes every
# record that has run into doc/model_records.md and fails when a record just
# run crashed, lacked a parameter file or printed a line it cannot parse.
MODEL_RECORDS := build/records/model_records
MODEL_RECORDS_TB := build/records/model_records_tb.vvp
MODEL_RECORD_NAMES := temperature drift mismatch

.PHONY: model-records model-temperature-record model-drift-record model-mismatch-record

$(MODEL_RECORDS_TB): records/model_records_tb.sv model/runrc_osc.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s runrc_model_records_tb -o $@ $^ $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

model-temperature-record model-drift-record model-mismatch-record: model-%-record: $(MODEL_RECORDS_TB)
	tclsh tools/model_records.tcl run $* $(MODEL_RECORDS)/$* model/params
	tclsh tools/model_records.tcl doc doc/model_records.md $(MODEL_RECORDS) $*

model-records: $(MODEL_RECORDS_TB)
	@set -e; for record in $(MODEL_RECORD_NAMES); do \
	    tclsh tools/model_records.tcl run $$record $(MODEL_RECORDS)/$$record model/params; done
	tclsh tools/model_records.tcl doc doc/model_records.md $(MODEL_RECORDS) $(MODEL_RECORD_NAMES)

clean:
	rm -rf build
