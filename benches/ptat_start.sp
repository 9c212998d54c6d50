ptat start-up from a supply ramp

.include $ROOT/cells/ptat.spice

* VBP LOAD
* The real blocks on vbp and vbn, and one more unit copy that senses I.
.include $ROOT/benches/bias_loads.sp

.subckt vbp_load vdd vss vbp vbn sense
xsense_a sense vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_b sense vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xblocks vdd vss vbp vbn bias_loads
.ends vbp_load

* THREE RAMPS
* One copy of the generator for each ramp time, all in one transient.
vsup20 vdd20 0 pwl 0 0 20u {vdd}
vidd20 vdd20 vddp20 0
xdut20 vddp20 0 vbp20 vbn20 ptat
xload20 vdd20 0 vbp20 vbn20 s20 vbp_load
vsense20 s20 m20 0
xdiode20 m20 m20 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

vsup1 vdd1 0 pwl 0 0 1u {vdd}
xdut1 vdd1 0 vbp1 vbn1 ptat
xload1 vdd1 0 vbp1 vbn1 s1 vbp_load
vsense1 s1 m1 0
xdiode1 m1 m1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

vsup1m vdd1m 0 pwl 0 0 1m {vdd}
xdut1m vdd1m 0 vbp1m vbn1m ptat
xload1m vdd1m 0 vbp1m vbn1m s1m vbp_load
vsense1m s1m m1m 0
xdiode1m m1m m1m 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save i(vsense20) i(vsense1) i(vsense1m) i(vidd20)
tran 0.1u 1.3m 0 0.2u

* SETTLING
* The settled value is taken at the end of the run. A current that never
* comes up reads as settling at the end of the run, which fails the row.
let tend = time[length(time)-1]
let index = vector(length(time))
foreach ramp 20 1 1m
  let current = i(vsense$ramp)
  let final = current[length(time)-1]
  let outside = abs(current - final) gt 0.02 * abs(final)
  let last = vecmax(outside * index)
  let settle = time[last + 1]
  if abs(final) lt 10e-9
    let settle = tend
  end
  let settle_us = settle * 1e6
  let final_na = abs(final) * 1e9
  set t$ramp = "$&settle_us"
  set i$ramp = "$&final_na"
end
echo "t_settle_us = $t20"
echo "t_settle_1us_us = $t1"
echo "t_settle_1ms_us = $t1m"
let supply = i(vidd20)
let idd_ptat_na = supply[length(time)-1] * 1e9
print idd_ptat_na
echo "i_ptat_na = $i20"
.endc
.end
