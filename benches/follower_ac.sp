follower loop gain, broken at the OTA output

.include $ROOT/cells/follower_hi.spice
.include $ROOT/cells/follower_lo.spice

* VBP LOAD
* The whole circuit puts about 1.6 pF of unit gates on vbp. Four full units
* stand for the ladder and ramp copies, the narrower copies make up the rest.
.subckt unit_copy vdd vss vbp drain
xm drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd drain drain vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends unit_copy

.subckt narrow_copy vdd vss vbp
xm drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd drain drain vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends narrow_copy

.subckt vbp_load vdd vss vbp sense
xu1 sense vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2 vdd vss vbp u2 unit_copy
xu3 vdd vss vbp u3 unit_copy
xu4 vdd vss vbp u4 unit_copy
xn1 vdd vss vbp narrow_copy
xn2 vdd vss vbp narrow_copy
xn3 vdd vss vbp narrow_copy
xn4 vdd vss vbp narrow_copy
xn5 vdd vss vbp narrow_copy
xn6 vdd vss vbp narrow_copy
xn7 vdd vss vbp narrow_copy
xn8 vdd vss vbp narrow_copy
xn9 vdd vss vbp narrow_copy
xn10 vdd vss vbp narrow_copy
xn11 vdd vss vbp narrow_copy
xn12 vdd vss vbp narrow_copy
xn13 vdd vss vbp narrow_copy
xn14 vdd vss vbp narrow_copy
xn15 vdd vss vbp narrow_copy
xn16 vdd vss vbp narrow_copy
xn17 vdd vss vbp narrow_copy
xn18 vdd vss vbp narrow_copy
xn19 vdd vss vbp narrow_copy
xn20 vdd vss vbp narrow_copy
xn21 vdd vss vbp narrow_copy
xn22 vdd vss vbp narrow_copy
.ends vbp_load

.subckt bias vdd vss vbp vbn
xptat vdd vss vbp vbn ptat
xload vdd vss vbp sense vbp_load
xsense sense sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvbn vbn vss 10f
.ends bias

* NEXT STAGES
* Each follower drives a comparator input device and 15 fF of wire. The
* device is sized and biased as in the comparator, its source on a tail current.
.subckt load_hi vdd vss vbn in
xin vdd in tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire in vss 15f
.ends load_hi

.subckt load_lo vdd vss vbp in
xin vss in tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire in vss 15f
.ends load_lo

* LOOPS
* Both ends of each input range, and vh at the top of its range for the
* corner's temperature at the corner's supply and at 1.5 V. The 2 MOhm source
* stands for the ladder tap and its gate tree.
vdd vdd 0 {vdd}
vdd_low vdd_low 0 1.5

xbias1 vdd 0 vbp1 vbn1 bias
vsrc1 src1 0 0.66
xsrc1 src1 inp1 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xhi1 vdd 0 vbn1 inp1 inn1 out1 follower_hi_ota
vprobe1 inn1 out1 dc 0 ac 1
iprobe1 0 inn1 dc 0 ac 0
xload1 vdd 0 vbn1 out1 load_hi

xbias2 vdd 0 vbp2 vbn2 bias
vsrc2 src2 0 1.06
xsrc2 src2 inp2 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xhi2 vdd 0 vbn2 inp2 inn2 out2 follower_hi_ota
vprobe2 inn2 out2 dc 0 ac 1
iprobe2 0 inn2 dc 0 ac 0
xload2 vdd 0 vbn2 out2 load_hi

xbias3 vdd 0 vbp3 vbn3 bias
vsrc3 src3 0 0.45
xsrc3 src3 inp3 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xlo3 vdd 0 vbp3 inp3 inn3 out3 follower_lo_ota
vprobe3 inn3 out3 dc 0 ac 1
iprobe3 0 inn3 dc 0 ac 0
xload3 vdd 0 vbp3 out3 load_lo

xbias4 vdd 0 vbp4 vbn4 bias
vsrc4 src4 0 0.57
xsrc4 src4 inp4 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xlo4 vdd 0 vbp4 inp4 inn4 out4 follower_lo_ota
vprobe4 inn4 out4 dc 0 ac 1
iprobe4 0 inn4 dc 0 ac 0
xload4 vdd 0 vbp4 out4 load_lo

xbias5 vdd 0 vbp5 vbn5 bias
bsrc5 src5 0 V = temper < 13 ? 0.93 : (temper > 48 ? 1.20 : 1.03)
xsrc5 src5 inp5 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xhi5 vdd 0 vbn5 inp5 inn5 out5 follower_hi_ota
vprobe5 inn5 out5 dc 0 ac 1
iprobe5 0 inn5 dc 0 ac 0
xload5 vdd 0 vbn5 out5 load_hi

xbias6 vdd_low 0 vbp6 vbn6 bias
bsrc6 src6 0 V = temper < 13 ? 0.93 : (temper > 48 ? 1.20 : 1.03)
xsrc6 src6 inp6 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xhi6 vdd_low 0 vbn6 inp6 inn6 out6 follower_hi_ota
vprobe6 inn6 out6 dc 0 ac 1
iprobe6 0 inn6 dc 0 ac 0
xload6 vdd_low 0 vbn6 out6 load_hi

.control
save all
op
ac dec 40 10 1g
alter @vprobe1[acmag] = 0
alter @vprobe2[acmag] = 0
alter @vprobe3[acmag] = 0
alter @vprobe4[acmag] = 0
alter @vprobe5[acmag] = 0
alter @vprobe6[acmag] = 0
alter @iprobe1[acmag] = 1
alter @iprobe2[acmag] = 1
alter @iprobe3[acmag] = 1
alter @iprobe4[acmag] = 1
alter @iprobe5[acmag] = 1
alter @iprobe6[acmag] = 1
ac dec 40 10 1g

* PHASE MARGIN
* A loop reads -999 when its gain is below unity at the lowest frequency,
* never falls below unity, or is positive feedback at DC.
let index = vector(length(frequency))
foreach n 1 2 3 4 5 6
  let tv = -ac1.v(out$n) / ac1.v(inn$n)
  let ix = ac2.i(vprobe$n)
  let ti = ix / (1 - ix)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let gain = mag(loop)
  let phase = cph(loop) * 180 / pi
  let below = gain lt 1
  let first = vecmin(below * index + (1 - below) * length(gain))
  let pm = -999
  if real(loop[0]) gt 0
    if first gt 0
      if first lt length(gain)
        let g1 = ln(gain[first - 1])
        let g2 = ln(gain[first])
        let share = g1 / (g1 - g2)
        let p1 = phase[first - 1]
        let p2 = phase[first]
        let pm = 180 + p1 + share * (p2 - p1)
      end
    end
  end
  let pmr = real(pm)
  let offset = (op1.v(out$n) - op1.v(inp$n)) * 1e3
  let dcgain = 20 * log10(gain[0])
  set pm$n = "$&pmr"
  set offset$n = "$&offset"
  set gain$n = "$&dcgain"
end
let pm_hi_deg = min(min($pm1, $pm2), min($pm5, $pm6))
let pm_lo_deg = min($pm3, $pm4)
print pm_hi_deg pm_lo_deg
echo "pm_hi_low_deg = $pm1"
echo "pm_hi_high_deg = $pm2"
echo "pm_lo_low_deg = $pm3"
echo "pm_lo_high_deg = $pm4"
echo "pm_hi_top_deg = $pm5"
echo "pm_hi_top_1v5_deg = $pm6"
echo "offset_hi_low_mv = $offset1"
echo "offset_hi_high_mv = $offset2"
echo "offset_lo_low_mv = $offset3"
echo "offset_lo_high_mv = $offset4"
echo "offset_hi_top_mv = $offset5"
echo "offset_hi_top_1v5_mv = $offset6"
echo "gain_hi_low_db = $gain1"
echo "gain_lo_low_db = $gain3"
.endc
.end
