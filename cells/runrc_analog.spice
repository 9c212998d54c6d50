.subckt runrc_analog vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk_out

* BIAS
Xptat vdd vss vbp vbn ptat

* TIMING CORE
Xcore vdd vss vbp vbn trim0 trim1 trim2 trim3 trim4 trim5 vh_tap vl_tap vh vl chg chg_b set reset runrc_core

* FOLLOWERS AND LATCH
Xfollower_hi vdd vss vbn vh_tap vh follower_hi
Xfollower_lo vdd vss vbp vl_tap vl follower_lo
Xlatch vdd vss set reset chg chg_b clk_out latch

* WIRE LOADS
* Estimates for the wires between runrc_core and the other blocks, metal 1
* and 2 at about 0.1 fF/um with fringe. The nets inside the core come with
* its extraction.
Cw_vbp vbp vss 60f
Cw_vbn vbn vss 25f
Cw_vh_tap vh_tap vss 10f
Cw_vl_tap vl_tap vss 10f
Cw_vh vh vss 20f
Cw_vl vl vss 20f
Cw_set set vss 5f
Cw_reset reset vss 5f
Cw_chg chg vss 10f
Cw_chg_b chg_b vss 10f
Cw_clk_out clk_out vss 10f
Cw_trim0 trim0 vss 15f
Cw_trim1 trim1 vss 15f
Cw_trim2 trim2 vss 15f
Cw_trim3 trim3 vss 15f
Cw_trim4 trim4 vss 15f
Cw_trim5 trim5 vss 15f

.ends runrc_analog
