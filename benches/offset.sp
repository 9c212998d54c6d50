input-referred offsets of comp_hi, comp_lo, follower_hi and follower_lo

.include $ROOT/cells/comp_hi.spice
.include $ROOT/cells/comp_lo.spice

* RAMP AND LEVELS
* The taps follow the corner's temperature (0, 27 or 70 C). The fast chain holds
* vh at the lowest code, where the threshold swing is smallest, the top chain at
* code 63. Each comparator input is swept at ramp_rate from span below its
* threshold to span above it, upward for comp_hi and downward for comp_lo, as in
* the oscillator.
.param ramp_rate = 10k
.param span = 0.1
.param ramp_start = 2u

vdd vdd 0 {vdd}

Bvh_fast vh_fast_source 0 V = temper < 13 ? 0.62 : (temper > 48 ? 0.79 : 0.68)
Bvh_top vh_top_source 0 V = temper < 13 ? 0.93 : (temper > 48 ? 1.20 : 1.03)
Bvl vl_source 0 V = temper < 13 ? 0.41 : (temper > 48 ? 0.52 : 0.45)

Bvc_hi_fast vc_hi_fast 0 V = v(vh_fast_source) - span + ramp_rate * max(time - ramp_start, 0)
Bvc_hi_top vc_hi_top 0 V = v(vh_top_source) - span + ramp_rate * max(time - ramp_start, 0)
Bvc_lo_fast vc_lo_fast 0 V = v(vl_source) + span - ramp_rate * max(time - ramp_start, 0)
Bvc_lo_top vc_lo_top 0 V = v(vl_source) + span - ramp_rate * max(time - ramp_start, 0)

* BIAS
* The capacitors stand for the ladder and ramp unit gates on vbp and the
* other sinks on vbn.
Xptat vdd 0 vbp vbn ptat
Cvbp vbp vdd 1p
Cvbn vbn 0 25f

* FAST CHAIN
* The 2 MOhm pieces stand for a ladder tap and its gate tree.
Xsource_hi_fast vh_fast_source vh_tap_fast 0 sky130_fd_pr__res_high_po w=0.35 l=2005
Xsource_lo_fast vl_source vl_tap_fast 0 sky130_fd_pr__res_high_po w=0.35 l=2005
Xfollower_hi_fast vdd 0 vbn vh_tap_fast vh_fast follower_hi
Xfollower_lo_fast vdd 0 vbp vl_tap_fast vl_fast follower_lo
Xcomp_hi_fast vdd 0 vbp vbn vc_hi_fast vh_fast reset_fast comp_hi
Xcomp_lo_fast vdd 0 vbp vc_lo_fast vl_fast set_fast comp_lo
Xlatch_fast vdd 0 set_fast reset_fast chg_fast chg_b_fast clk_fast latch
Cvh_fast vh_fast 0 20f
Cvl_fast vl_fast 0 20f
Cset_fast set_fast 0 5f
Creset_fast reset_fast 0 5f
Cchg_fast chg_fast 0 10f
Cchg_b_fast chg_b_fast 0 10f
Cclk_fast clk_fast 0 10f

* TOP CHAIN
Xsource_hi_top vh_top_source vh_tap_top 0 sky130_fd_pr__res_high_po w=0.35 l=2005
Xsource_lo_top vl_source vl_tap_top 0 sky130_fd_pr__res_high_po w=0.35 l=2005
Xfollower_hi_top vdd 0 vbn vh_tap_top vh_top follower_hi
Xfollower_lo_top vdd 0 vbp vl_tap_top vl_top follower_lo
Xcomp_hi_top vdd 0 vbp vbn vc_hi_top vh_top reset_top comp_hi
Xcomp_lo_top vdd 0 vbp vc_lo_top vl_top set_top comp_lo
Xlatch_top vdd 0 set_top reset_top chg_top chg_b_top clk_top latch
Cvh_top vh_top 0 20f
Cvl_top vl_top 0 20f
Cset_top set_top 0 5f
Creset_top reset_top 0 5f
Cchg_top chg_top 0 10f
Cchg_b_top chg_b_top 0 10f
Cclk_top clk_top 0 10f

.option method=gear

.control
save v(vdd) v(vh_fast) v(vh_top) v(vl_fast) v(vl_top) v(vh_tap_fast) v(vh_tap_top) v(vl_tap_fast) v(vl_tap_top) v(reset_fast) v(reset_top) v(set_fast) v(set_top) v(vc_hi_fast) v(vc_hi_top) v(vc_lo_fast) v(vc_lo_top)
tran 10n 24u 0 10n

let half = v(vdd)[0] / 2
let start = 2e-6
let before = 1.9e-6

* FOLLOWERS
meas tran tap_hi_fast find v(vh_tap_fast) at=$&before
meas tran tap_hi_top find v(vh_tap_top) at=$&before
meas tran tap_lo_fast find v(vl_tap_fast) at=$&before
meas tran out_hi_fast find v(vh_fast) at=$&before
meas tran out_hi_top find v(vh_top) at=$&before
meas tran out_lo_fast find v(vl_fast) at=$&before

* COMPARATORS
* A trip that never comes leaves its measure undefined, and the run fails.
meas tran trip_hi_fast when v(reset_fast)=$&half rise=1 td=$&start
meas tran trip_hi_top when v(reset_top)=$&half rise=1 td=$&start
meas tran trip_lo_fast when v(set_fast)=$&half rise=1 td=$&start
meas tran vc_hi_fast find v(vc_hi_fast) at=$&trip_hi_fast
meas tran vc_hi_top find v(vc_hi_top) at=$&trip_hi_top
meas tran vc_lo_fast find v(vc_lo_fast) at=$&trip_lo_fast

let follower_hi_fast_mv = (out_hi_fast - tap_hi_fast) * 1e3
let follower_hi_top_mv = (out_hi_top - tap_hi_top) * 1e3
let follower_lo_mv = (out_lo_fast - tap_lo_fast) * 1e3
let comp_hi_fast_mv = (vc_hi_fast - out_hi_fast) * 1e3
let comp_hi_top_mv = (vc_hi_top - out_hi_top) * 1e3
let comp_lo_mv = (vc_lo_fast - out_lo_fast) * 1e3
echo "follower_hi_fast_mv = $&follower_hi_fast_mv"
echo "follower_hi_top_mv = $&follower_hi_top_mv"
echo "follower_lo_mv = $&follower_lo_mv"
echo "comp_hi_fast_mv = $&comp_hi_fast_mv"
echo "comp_hi_top_mv = $&comp_hi_top_mv"
echo "comp_lo_mv = $&comp_lo_mv"
.endc

.end
