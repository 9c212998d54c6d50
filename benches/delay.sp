timing core free-running: ramp, comp_hi, comp_lo and latch

* The three blocks of runrc_core are read as schematics, because the core
* is drawn as one cell and its extraction holds no block of its own.
.include $ROOT/cells/ramp.spice
.include $ROOT/cells/comp_hi.spice
.include $ROOT/cells/comp_lo.spice

* SUPPLY
* Vsense feeds the four blocks alone, so the bias diodes stay out of idd_core_ua.
Vdd vdd 0 pwl(0 0 2u {vdd})
Vsense vdd vdd_core 0

* BIAS AND THRESHOLDS
* I, vl and vh follow the corner's temperature (0, 27 or 70 C) rather than vdd, so that a
* supply sweep at 27 C keeps the typical bias. vh sits at the lowest code, where the threshold swing
* is smallest. The capacitors stand for the other gates on each line.
Bbias_p vbp 0 I = min(time/2u, 1) * (temper < 13 ? 120n : (temper > 48 ? 200n : 150n))
Bbias_n vdd vbn I = min(time/2u, 1) * (temper < 13 ? 120n : (temper > 48 ? 200n : 150n))
XMbias_p_a vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias_p_b vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cvbp vbp vdd 1.5p
Cvbn vbn 0 0.3p

Bvh vh_source 0 V = temper < 13 ? 0.62 : (temper > 48 ? 0.79 : 0.68)
Bvl vl_source 0 V = temper < 13 ? 0.41 : (temper > 48 ? 0.52 : 0.45)
Rvh vh_source vh 10k
Cvh vh 0 15f
Rvl vl_source vl 10k
Cvl vl 0 15f

* CORE
Xramp vdd_core 0 vbp chg chg_b vc ramp
Xhi vdd_core 0 vbp vbn vc vh reset comp_hi
Xlo vdd_core 0 vbp vc vl set comp_lo
Xlatch vdd_core 0 set reset chg chg_b clk_out latch

* WIRE LOADS
Cw_vc vc 0 20f
Cw_set set 0 15f
Cw_reset reset 0 15f
Cw_chg chg 0 15f
Cw_chg_b chg_b 0 15f
Cw_clk clk_out 0 15f

* NEXT STAGE
* An inverter sized as sky130_fd_sc_hd__inv_1 stands for the logic input on clk_out.
XMnext_p clk_next clk_out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnext_n clk_next clk_out 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* Gear integration, because the trapezoidal rule rings on the fast logic edges.
.option method=gear

.control
save v(vdd) v(vc) v(vh) v(vl) v(chg) i(vsense)
tran 5n 90u 0 2n uic

let last = length(v(vdd)) - 1
let half = v(vdd)[last] / 2
let high = v(vh)[last]
let low = v(vl)[last]

* Two whole periods from the first charge after 40 us. A measure that finds nothing
* leaves its vector undefined, and the figures that use it then fail the run.
meas tran period_start when v(chg)=$&half rise=1 td=40u
meas tran period_stop when v(chg)=$&half rise=3 td=40u
meas tran idd_mean avg i(vsense) from=$&period_start to=$&period_stop

meas tran up_low when v(vc)=$&low rise=1 td=$&period_start
meas tran up_high when v(vc)=$&high rise=1 td=$&period_start
meas tran chg_fall when v(chg)=$&half fall=1 td=$&period_start
meas tran down_high when v(vc)=$&high fall=1 td=$&chg_fall
meas tran down_low when v(vc)=$&low fall=1 td=$&chg_fall
meas tran chg_rise when v(chg)=$&half rise=1 td=$&down_low

let t_hi_us = (chg_fall - up_high) * 1e6
let t_lo_us = (chg_rise - down_low) * 1e6
let slope_up_v_per_us = (high - low) / (up_high - up_low) / 1e6
let slope_dn_v_per_us = (high - low) / (down_low - down_high) / 1e6
let period_us = (period_stop - period_start) / 2 * 1e6
let idd_core_ua = idd_mean * 1e6
echo "t_hi_us = $&t_hi_us"
echo "t_lo_us = $&t_lo_us"
echo "slope_up_v_per_us = $&slope_up_v_per_us"
echo "slope_dn_v_per_us = $&slope_dn_v_per_us"
echo "period_us = $&period_us"
echo "idd_core_ua = $&idd_core_ua"
.endc

.end
