* Every block that hangs on vbp and vbn, as in runrc_analog, with vc held
* mid-ramp by a divider and the latch state fixed, so that the bias lines see
* their real gates and the core does not run. The trim holds code 36.
.subckt bias_loads vdd vss vbp vbn
Xladder vdd vss vbp vdd vss vss vdd vss vdd vh_tap vl_tap ladder
Xfollower_hi vdd vss vbn vh_tap vh follower_hi
Xfollower_lo vdd vss vbp vl_tap vl follower_lo
Xcomp_hi vdd vss vbp vbn vc vh reset comp_hi
Xcomp_lo vdd vss vbp vc vl set comp_lo
Xramp vdd vss vbp vdd vss vc ramp
Rhold_top vdd vc 120k
Rhold_bottom vc vss 68k
Cw_vbp vbp vss 60f
Cw_vbn vbn vss 25f
Cw_vh vh vss 20f
Cw_vl vl vss 20f
Cw_vc vc vss 20f
Cw_set set vss 5f
Cw_reset reset vss 5f
.ends bias_loads
