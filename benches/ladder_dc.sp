ladder dc: tap law, headroom and settling over all 64 codes
.include $ROOT/cells/ladder.spice

* SUPPLY
vsupply vdd 0 {vdd}
vladder vdd vdd_ladder 0

* PTAT BIAS
* The generator itself sets vbp, so the taps sit where its current puts them.
xptat vdd 0 vbp vbn ptat

* CODE SEQUENCE
* Code 0 until 100 us, code 63 until 200 us, code 0 until 300 us, then a
* count from 1 to 63 in 40 us steps. The ladder's own capacitance settles
* with a time constant of about 4 us, so shorter steps leave the carries
* unsettled.
.param dwell = 40u
.param edge = 5n
.param start = 260u
vprefix prefix 0 pulse(0 {vdd} 100u {edge} {edge} {100u - edge} 1)
vcount0 count0 prefix pulse(0 {vdd} {start + dwell} {edge} {edge} {dwell - edge} {2 * dwell})
vcount1 count1 prefix pulse(0 {vdd} {start + 2 * dwell} {edge} {edge} {2 * dwell - edge} {4 * dwell})
vcount2 count2 prefix pulse(0 {vdd} {start + 4 * dwell} {edge} {edge} {4 * dwell - edge} {8 * dwell})
vcount3 count3 prefix pulse(0 {vdd} {start + 8 * dwell} {edge} {edge} {8 * dwell - edge} {16 * dwell})
vcount4 count4 prefix pulse(0 {vdd} {start + 16 * dwell} {edge} {edge} {16 * dwell - edge} {32 * dwell})
vcount5 count5 prefix pulse(0 {vdd} {start + 32 * dwell} {edge} {edge} {32 * dwell - edge} {64 * dwell})

* TRIM BUFFERS
rsource0 count0 a0 1k
rsource1 count1 a1 1k
rsource2 count2 a2 1k
rsource3 count3 a3 1k
rsource4 count4 a4 1k
rsource5 count5 a5 1k
xbuffer0 a0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbuffer1 a1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbuffer2 a2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbuffer3 a3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbuffer4 a4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbuffer5 a5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
cwire0 trim0 0 10f
cwire1 trim1 0 10f
cwire2 trim2 0 10f
cwire3 trim3 0 10f
cwire4 trim4 0 10f
cwire5 trim5 0 10f

* LADDER
xdut vdd_ladder 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 vh_tap vl_tap ladder

* FOLLOWER INPUTS
* Each input device is connected as in its follower, with half the tail
* current, because its tail follows the input and bootstraps most of the
* gate capacitance. The grounded gate would load the tap with 60 fF.
xload_high vdd vh_tap tail_high 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
itail_high tail_high 0 15n
xload_low 0 vl_tap tail_low tail_low sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
itail_low vdd tail_low 15n
cwire_high vh_tap 0 10f
cwire_low vl_tap 0 10f

.options method=gear reltol=1e-4
.control
save v(vdd) v(vh_tap) v(vl_tap) v(xdut.tap63) i(vladder)
tran 10n 2820u 0 1u

* TAP LAW
let start = 260u
let dwell = 40u
let r2 = vector(64)
let current = vector(64)
let failed = 0
let k = 0
while k < 64
  let sample = start + (k + 1) * dwell - 0.5u
  let vh = -1
  let vl = -1
  let idd = -1
  meas tran vh find v(vh_tap) at=$&sample
  meas tran vl find v(vl_tap) at=$&sample
  meas tran idd find i(vladder) at=$&sample
  if vh < 0 or vl < 0 or idd < 0
    let failed = failed + 1
  end
  let r2[$&k] = (vh - vl) / idd
  let current[$&k] = idd
  let k = k + 1
end

let step_min = 1e9
let step_max = -1e9
echo "code  r2_mohm  step_over_law"
let k = 1
while k < 64
  let law_high = (1 / (2 * (151.9e3 - 1.432e3 * k)) - 1.20u) / 2.33p
  let law_low = (1 / (2 * (151.9e3 - 1.432e3 * (k - 1))) - 1.20u) / 2.33p
  let ratio = (r2[k] - r2[k - 1]) / (law_high - law_low)
  if ratio < step_min
    let step_min = ratio
  end
  if ratio > step_max
    let step_max = ratio
  end
  let value = r2[k] / 1e6
  echo "$&k  $&value  $&ratio"
  let k = k + 1
end

* HEADROOM AND CURRENT
let supply = -1
let vl_v = -1
let top = -1
let bias = -1
meas tran supply find v(vdd) at=2819u
meas tran vl_v find v(vl_tap) at=2819u
meas tran top find v(xdut.tap63) at=2819u
meas tran bias find i(vladder) at=2819u
if supply < 0 or vl_v < 0 or top < 0 or bias < 0
  let failed = failed + 1
end

* SETTLING
* Settled means within a tenth of the code step at the new code, which is
* 0.145 kHz at typical. The count error is the mean error over the eight
* periods that the calibration counts after one discarded period.
let final_up = -1
let final_down = -1
meas tran final_up find v(vh_tap) at=199.5u
meas tran final_down find v(vh_tap) at=299.5u
let tolerance_up = (r2[63] - r2[62]) * current[63] / 10
let tolerance_down = (r2[1] - r2[0]) * current[0] / 10
let error_up = abs(v(vh_tap) - final_up)
let error_down = abs(v(vh_tap) - final_down)
let last_up = -1
let last_down = -1
let count_up = -1
let count_down = -1
meas tran last_up when error_up=$&tolerance_up cross=last from=100u to=199.5u
meas tran last_down when error_down=$&tolerance_down cross=last from=200u to=299.5u
meas tran count_up avg error_up from=110u to=190u
meas tran count_down avg error_down from=210u to=290u
if final_up < 0 or final_down < 0 or last_up < 0 or last_down < 0 or count_up < 0 or count_down < 0
  let failed = failed + 1
end

if failed > 0
  echo "ladder_dc: $&failed measurements failed"
  quit 1
end

let r2_min_mohm = r2[0] / 1e6
let r2_max_mohm = r2[63] / 1e6
let step_min_pct = 100 * step_min
let step_max_pct = 100 * step_max
let top_headroom_v = supply - top
let settle_up_us = 1e6 * (last_up - 100u)
let settle_down_us = 1e6 * (last_down - 200u)
let settle_us = settle_up_us
if settle_down_us > settle_up_us
  let settle_us = settle_down_us
end
let count_error_steps = count_up / (10 * tolerance_up)
if count_down / (10 * tolerance_down) > count_error_steps
  let count_error_steps = count_down / (10 * tolerance_down)
end
let idd_ladder_na = 1e9 * mean(current)
let i_unit_na = 1e9 * bias
print r2_min_mohm r2_max_mohm step_min_pct step_max_pct vl_v top_headroom_v settle_us settle_up_us settle_down_us count_error_steps idd_ladder_na i_unit_na

* TREE ERROR
* Worst DC difference between vh_tap and the selected tap over all 64 codes,
* read at each code's sample instant. It is the current through the on path
* times its resistance, and that current holds the leakage of the off
* branches, ngspice's default gmin (about 2.6 pA into each node of the path)
* and what is left of the settling, so the figure bounds the device leakage
* from above. The transient runs again because the one above saves no tap
* but tap63. Its vectors belong to a new plot, so the sample times are
* carried over in variables. The difference is taken on the waveforms,
* because a measure rounds each voltage to 1 uV.
set tree_start = "$&start"
set tree_dwell = "$&dwell"
let k = 0
while k < 64
  save v(xdut.tap$&k)
  let k = k + 1
end
tran 10n 2820u 0 1u
let tree_error = -1
let tree_error_code = -1
let k = 0
while k < 64
  let sample = $tree_start + (k + 1) * $tree_dwell - 0.5u
  let difference = v(vh_tap) - v(xdut.tap$&k)
  let error = 1e9
  meas tran error find difference at=$&sample
  if error > 1e8
    echo "ladder_dc: tree error at code $&k not measured"
    quit 1
  end
  if abs(error) > tree_error
    let tree_error = abs(error)
    let tree_error_code = k
  end
  let k = k + 1
end
let tree_error_uv = 1e6 * tree_error
print tree_error_uv tree_error_code
.endc
.end
