ptat loop gain, broken at the OTA output

.include $ROOT/cells/ptat.spice

* VBP LOAD
* The real blocks on vbp and vbn, and one more unit copy that senses I.
.include $ROOT/benches/bias_loads.sp

.subckt vbp_load vdd vss vbp vbn sense
xsense_a sense vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_b sense vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xblocks vdd vss vbp vbn bias_loads
.ends vbp_load

* LOOP BREAK
* Tian's probe between the OTA output and the gate line: vprobe injects the
* voltage, iprobe the current, and the two runs give the return ratio with
* the loading of both sides kept.
vdd vdd 0 {vdd}
xdut vdd 0 ota_out gate vbn ptat_loop
vprobe gate ota_out dc 0 ac 1
iprobe 0 gate dc 0 ac 0
xload vdd 0 gate vbn sense vbp_load
vsense sense m 0
xdiode m m 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save all
op
ac dec 40 1 100meg
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 100meg

* RETURN RATIO
let current = op1.i(vsense)
let tv = -ac1.v(ota_out) / ac1.v(gate)
let ix = ac2.i(vprobe)
let ti = ix / (1 - ix)
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain = mag(loop)
let phase = cph(loop) * 180 / pi

* PHASE MARGIN
* pm_deg reads -999 when the op is the dead state, when the loop is
* positive at DC or when the gain never crosses unity.
let pm = -999
let index = vector(length(gain))
let below = gain lt 1
let first = vecmin(below * index + (1 - below) * length(gain))
if abs(current) gt 10e-9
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
        let ugf = exp(f1 + share * (f2 - f1))
        let dcgain = 20 * log10(gain[0])
        let ugf_khz = real(ugf) / 1e3
        let dcgain_db = real(dcgain)
        print ugf_khz dcgain_db
      end
    end
  end
end
let pm_deg = real(pm)
let i_ptat_na = abs(current) * 1e9
print pm_deg i_ptat_na
.endc
.end
