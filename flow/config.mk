RUNRC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = runrc_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(RUNRC_FLOW)/../rtl/runrc_cal.sv)
export SDC_FILE = $(RUNRC_FLOW)/runrc_cal.sdc
# slang, the full SystemVerilog reader built into Yosys. Yosys's own
# read_verilog -sv reads this file too, to the same 47 registers.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The range is 1.5 to 1.98 V and 0 to 70 C. The kit has no Liberty at those
# edges, so each corner is the nearest one outside the range: ss at 1.44 V,
# the nearest supply under 1.5 V, at -40 C, which is slower than 100 C at so
# low a supply; ff at 1.95 V, the nearest under 1.98 V, at -40 C, where the
# flops are fastest, which is what hold depends on.
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired to 0.1 ns, a margin over the bench, which times each corner
# in a session of its own.
export HOLD_SLACK_MARGIN = 0.1

# The repair after the tree runs in flow/post_cts.tcl, with the SDC read
# again once the tree is built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RUNRC_FLOW)/post_cts.tcl
export RUNRC_SDC = $(SDC_FILE)

# A free site on either side of the tie cell at each legalisation.
export PRE_DETAIL_PLACE_TCL = $(RUNRC_FLOW)/conb_padding.tcl
export PRE_CTS_TCL = $(RUNRC_FLOW)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(RUNRC_FLOW)/conb_padding.tcl

# FLOORPLAN
# Some 280 cells once the tree, the port buffers and the hold repair are in,
# at 40 % of the core: a die of about 85 um a side.
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
