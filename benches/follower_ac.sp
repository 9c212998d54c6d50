follower loop gain, broken at the OTA output

* NEXT STAGES
* Each follower drives the vh or vl port of its own runrc_core, so its load is
* the comparator's input stage with the core's wiring on that net: the cell
* files on the schematic, the extracted core once drawn. The other blocks hang
* on vbp and vbn as in runrc_analog, with the latch held in its discharge
* state as in benches/bias_loads.sp. vc rests at vss, which leaves comp_hi's
* vh device with the whole tail and comp_lo's vl device off. Held charging
* instead, the core moved both margins by less than 0.5 degree at ff_hot.
* The loads name follower_hi and follower_lo, so the cell files that hold
* both OTAs come in with the other cells and need no include here.
.subckt load_hi vdd vss vbp vbn vh
Xcore vdd vss vbp vbn vss vss vdd vss vss vdd vh_tap vl_tap vh vl vss vdd set reset runrc_core
Xfollower_lo vdd vss vbp vl_tap vl follower_lo
Cw_vbp vbp vss 60f
Cw_vbn vbn vss 25f
Cw_vh_tap vh_tap vss 10f
Cw_vl_tap vl_tap vss 10f
Cw_vh vh vss 20f
Cw_vl vl vss 20f
Cw_set set vss 5f
Cw_reset reset vss 5f
.ends load_hi

.subckt load_lo vdd vss vbp vbn vl
Xcore vdd vss vbp vbn vss vss vdd vss vss vdd vh_tap vl_tap vh vl vss vdd set reset runrc_core
Xfollower_hi vdd vss vbn vh_tap vh follower_hi
Cw_vbp vbp vss 60f
Cw_vbn vbn vss 25f
Cw_vh_tap vh_tap vss 10f
Cw_vl_tap vl_tap vss 10f
Cw_vh vh vss 20f
Cw_vl vl vss 20f
Cw_set set vss 5f
Cw_reset reset vss 5f
.ends load_lo

* LOOPS
* Both ends of each input range, and vh at the top of its range for the
* corner's temperature at the corner's supply and at 1.5 V. The 2 MOhm source
* stands for the ladder tap and its gate tree.
vdd vdd 0 {vdd}
vdd_low vdd_low 0 1.5

xptat1 vdd 0 vbp1 vbn1 ptat
vsrc1 src1 0 0.66
xsrc1 src1 inp1 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xhi1 vdd 0 vbn1 inp1 inn1 out1 follower_hi_ota
vprobe1 inn1 out1 dc 0 ac 1
iprobe1 0 inn1 dc 0 ac 0
xload1 vdd 0 vbp1 vbn1 out1 load_hi

xptat2 vdd 0 vbp2 vbn2 ptat
vsrc2 src2 0 1.06
xsrc2 src2 inp2 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xhi2 vdd 0 vbn2 inp2 inn2 out2 follower_hi_ota
vprobe2 inn2 out2 dc 0 ac 1
iprobe2 0 inn2 dc 0 ac 0
xload2 vdd 0 vbp2 vbn2 out2 load_hi

xptat3 vdd 0 vbp3 vbn3 ptat
vsrc3 src3 0 0.45
xsrc3 src3 inp3 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xlo3 vdd 0 vbp3 inp3 inn3 out3 follower_lo_ota
vprobe3 inn3 out3 dc 0 ac 1
iprobe3 0 inn3 dc 0 ac 0
xload3 vdd 0 vbp3 vbn3 out3 load_lo

xptat4 vdd 0 vbp4 vbn4 ptat
vsrc4 src4 0 0.57
xsrc4 src4 inp4 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xlo4 vdd 0 vbp4 inp4 inn4 out4 follower_lo_ota
vprobe4 inn4 out4 dc 0 ac 1
iprobe4 0 inn4 dc 0 ac 0
xload4 vdd 0 vbp4 vbn4 out4 load_lo

xptat5 vdd 0 vbp5 vbn5 ptat
bsrc5 src5 0 V = temper < 13 ? 0.93 : (temper > 48 ? 1.20 : 1.03)
xsrc5 src5 inp5 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xhi5 vdd 0 vbn5 inp5 inn5 out5 follower_hi_ota
vprobe5 inn5 out5 dc 0 ac 1
iprobe5 0 inn5 dc 0 ac 0
xload5 vdd 0 vbp5 vbn5 out5 load_hi

xptat6 vdd_low 0 vbp6 vbn6 ptat
bsrc6 src6 0 V = temper < 13 ? 0.93 : (temper > 48 ? 1.20 : 1.03)
xsrc6 src6 inp6 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xhi6 vdd_low 0 vbn6 inp6 inn6 out6 follower_hi_ota
vprobe6 inn6 out6 dc 0 ac 1
iprobe6 0 inn6 dc 0 ac 0
xload6 vdd_low 0 vbp6 vbn6 out6 load_hi

.control
save all
op

* The sweep starts at 10 mHz, below follower_hi's dominant pole, so that the
* gain figures are DC gains.
ac dec 40 10m 1g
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
ac dec 40 10m 1g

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
  let ugf = 0
  if real(loop[0]) gt 0
    if first gt 0
      if first lt length(gain)
        let g1 = ln(gain[first - 1])
        let g2 = ln(gain[first])
        let share = g1 / (g1 - g2)
        let p1 = phase[first - 1]
        let p2 = phase[first]
        let f1 = ln(frequency[first - 1])
        let f2 = ln(frequency[first])
        let pm = 180 + p1 + share * (p2 - p1)
        let ugf = exp(f1 + share * (f2 - f1)) / 1e3
      end
    end
  end
  let pmr = real(pm)
  let ugfr = real(ugf)
  let offset = (op1.v(out$n) - op1.v(inp$n)) * 1e3
  let dcgain = 20 * log10(gain[0])
  set pm$n = "$&pmr"
  set ugf$n = "$&ugfr"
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
echo "ugf_hi_low_khz = $ugf1"
echo "ugf_lo_low_khz = $ugf3"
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
