current_design runrc_cal

# CLOCK
# The 4 MHz reference. The flow builds the tree first and sources this file
# again in flow/post_cts.tcl with ::clock_tree_built set, so that the repair
# after the tree and the bench see propagated latencies.
create_clock -name clk_ref -period 250 [get_ports clk_ref]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The clock gate's GATE setup and hold come from the Liberty of
# sky130_fd_sc_hd__dlclkp_1 and are timed against clk_ref at its CLK pin like
# any other check. No generated clock is put on GCLK: the clock passes the
# cell as an arc, and the tree is built through it.

# The kit's slow and fast Liberty lie a few per cent off the range at their
# edges, so every path gets 5 % on each side.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# None of these is clocked by clk_ref. osc and cal_en reach the registers only
# through two-flop synchronisers and rst_n only through the asynchronous clear
# of the reset synchroniser, whose release is synchronised. code_in, and
# cal_en as the select, reach trim only through the output mux, a static
# setting that the analog ladder reads with no clock. The synchronisers' first
# flops are left with no check, as meant.
set_false_path -from [get_ports {osc rst_n cal_en code_in[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# OUTPUTS
# trim drives the ladder's switch tree and cal_done the SoC, neither clocked by
# clk_ref: each must settle within half a reference period of the edge. The
# load is the ladder's switch gates and the 15 fF of wire of
# cells/runrc_analog.spice, rounded up.
set_output_delay -max 125 -clock clk_ref [all_outputs]
set_output_delay -min 0 -clock clk_ref [all_outputs]
set_load 0.05 [all_outputs]
