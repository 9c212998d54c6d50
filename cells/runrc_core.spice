.subckt runrc_core vdd vss vbp vbn trim0 trim1 trim2 trim3 trim4 trim5 vh_tap vl_tap vh vl chg chg_b set reset

* THRESHOLD LADDER
Xladder vdd vss vbp trim0 trim1 trim2 trim3 trim4 trim5 vh_tap vl_tap ladder

* RAMP AND COMPARATORS
Xramp vdd vss vbp chg chg_b vc ramp
Xcomp_hi vdd vss vbp vbn vc vh reset comp_hi
Xcomp_lo vdd vss vbp vc vl set comp_lo

.ends runrc_core
