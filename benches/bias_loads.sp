* Every block that hangs on vbp and vbn, as in runrc_analog, with the latch
* held in its discharge state, so that the bias lines see their real gates
* and the core does not run. vc then rests at vss with the charge unit steered
* to the dump node as in every discharge half. The trim holds code 36.
.subckt bias_loads vdd vss vbp vbn
Xcore vdd vss vbp vbn vss vss vdd vss vss vdd vh_tap vl_tap vh vl vss vdd set reset runrc_core
Xfollower_hi vdd vss vbn vh_tap vh follower_hi
Xfollower_lo vdd vss vbp vl_tap vl follower_lo
Cw_vbp vbp vss 60f
Cw_vbn vbn vss 25f
Cw_vh_tap vh_tap vss 10f
Cw_vl_tap vl_tap vss 10f
Cw_vh vh vss 20f
Cw_vl vl vss 20f
Cw_set set vss 5f
Cw_reset reset vss 5f
.ends bias_loads
