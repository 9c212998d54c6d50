# runrc

runrc is a 100 kHz RC relaxation oscillator for the always-on domain of a
body-sensor SoC in SKY130. It is the SoC's wake-up timer and takes the place
of a 32 kHz crystal and its two pins. A PTAT current charges and discharges a
MIM capacitor between two thresholds that a copy of the same current sets on
a resistor ladder, so the current cancels and the period is
T = 2 (R2 C + T_D), with T_D the sum of the two crossing delays. At start-up
a small SAR block counts a 4 MHz reference over 8 oscillator periods per bit,
picks one of 64 ladder taps, holds the code and stops its own clock. The
supply range is 1.5 to 1.98 V and the temperature range 0 to 70 C.

```
          vbp, vbn
  +------+--------+------------------------------+
  | ptat |        |                              |
  +------+    +---v----+ vh_tap +-------------+  vh  +---------+ reset
              | ladder +------->| follower_hi +----->| comp_hi +-------+
              | 64 taps| vl_tap +-------------+  vl  +---------+       |
              |  tree  +------->| follower_lo +----->| comp_lo +--+    |
              +---^----+        +-------------+      +----^----+  |set |
                  | trim[5:0]                             | vc    v    v
                  |                                  +----+----+ +-------+
  ref_clk, rst_n  |                                  |  ramp   |<+ latch +--> clk_out
  cal_en, code_in |                                  | I up/dn,| | SR    |
          +-------+-----+   cal_done                 |  C      | +---+---+
          |  runrc_cal  |<-------------------------------------------+ osc
          +-------------+                            +---------+
```

## Figures

The datasheet is `doc/datasheet.md`. The figures below come from the
clean-clone `.ci/run` of commit 28e9fcf (8 cores, 1,729 s of wall time and
9,009 s of CPU time, exit 0), which gave SIGNOFF PASS for both
`signoff/runrc.toml` and `signoff/runrc_core.toml`. The stretch rows are
printed there and gate nothing. Every analog row simulates the extracted
runrc_core with ptat, the followers and the latch as schematics.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cal_typical, cal_corners (a) | 1.5 %, 2 % | 0.62 %, code 37 | 0.43 %, code 20 | 0.02 %, code 52 |
| start_time | 200 us | 36.4 us | 47.7 us | 28.9 us |
| drift (stretch 1.5 %) | 4 % | 0.76 % | 1.28 % | 0.63 % |
| trim_monotonic, trim_step | 0, 2 kHz | 1.18 to 1.95 kHz | | |
| mismatch_cover, 20 seeds | 0 kHz | | 17.41 kHz | |
| mismatch_cover_lowrc (own row), 20 seeds | 0 kHz | | 15.15 kHz | |
| supply_current, logic idle (stretch 1.5 uA) | 3 uA | 1.393 uA | | |
| model_agreement (b) | 1 % | 0.18 % | 0.13 % | 0.45 % |
| ramp_balance (own row) | 5 % | 1.98 % | 2.81 % | 0.72 % |
| clean_clock_ff (own row), runts | 0 | | | 0 in 9 periods |
| follower_hi_pm, follower_lo_pm | 60 deg | 68.2, 73.2 | 70.5, 77.6 | 65.1, 69.4 |
| ptat_loop_pm | 60 deg | 88.6 | 88.7 | 88.6 |
| ptat_start | 50 us | 31.5 us | 35.5 us | 28.8 us |
| core_start (`runrc_core.toml`) | 200 us | 38.6 us | 50.0 us | 30.7 us |
| logic_bench, logic_reset, cal_pause | 0 | 0, 0, 0 | | |
| flow_setup, flow_hold, flow_route | 0 | 118.3 ns, 0.206 ns, 0 | | |

(a) At tt the code found lies at the search's keep limit (a count of 322)
within the error of the benches' 10 ns maximum step, so a finer step can end
the search one code lower, still inside the band that the datasheet's
"Calibration" gives (-0.6 % to +1.1 % of 100 kHz, plus one count).

(b) Both frequencies that model_agreement compares come from the benches'
10 ns maximum step: the whole circuit's directly, the model's through the
block runs that give its parameters. That step's error on the circuit's
frequency is not bounded and is as large as these differences, so the
differences hold at that step only.

The four planted faults were caught in the same run: a wrong-rail start-up
capacitor in ptat (ptat_start), a charge unit of the wrong length
(ramp_balance, whose I_up is a parameter of the model), a period count one
too long in runrc_cal (logic_bench), and a missing resistor join in the
layout script (LVS).

Out of CI, with their own records:

- `doc/drawn_gap.md` (`make drawn-gap`, runs of 52fa15b): the whole circuit
  at code 32 on the schematic core and on the extracted one. The drawn core
  runs 13.2, 13.0 and 12.8 % slower at tt, ss_cold and ff_hot, its period
  longer by the wire on vc (6.0 to 8.5 points) and inside the comparators
  (7.7 to 9.4 points), less what the jumps at the turns save (0.8 to 2.0
  points).
- `doc/model_records.md` (`make model-records` of b7a6765): the real-number
  model under runrc_cal in Icarus on the parameters of `model/params/`. The
  code found at 27 C drifts at most 0.35, 0.58 and 0.55 % at tt, ss_cold
  and ff_hot on the model, against 0.76, 1.28 and 0.63 % on the extracted
  circuit (drift row above): the model's linear temperature and supply
  terms do not follow the circuit. These are the model's figures.
- `doc/records.md` (`make mismatch-record`, `make drift-record`, from
  4102b8b): 40 fixed seeds at ss_cold and ff_hot, extracted core. The
  untrimmed frequency's sigma at code 2 is 3.36 % at ss_cold and 2.12 % at
  ff_hot, against a 3 % budget; sample 20 at ff_hot failed on runts of the
  solver (`doc/failures.md`). The frozen-code drift over four seeds and the
  nominal part is at most 1.11 % at tt and 1.66 % at ss_cold.
- `doc/crossings.md` (`make crossings` of 4102b8b): each block's shortest
  bench at the five crossings of the ranges. No run failed and no figure
  missed its row.

Rows and parts still open are in `signoff/pending`, which `make test`
prints: the budget of the untrimmed spread, CI's CPU time against the
landed tree's, the crossings' share of the period, the solver's runts at
ff_hot with the 10 ns step, and four parts not built yet (a model that holds
at every code, the routed logic in simulation, the trim measured to its
resolution, and the drawing of ptat, the followers and the whole analog
macro, whose limits are in `signoff/` but which have no configuration yet).

## Getting started

The tools come with the machine: ngspice 45 with d_cosim and Icarus's
`ivlng.so`, Icarus Verilog 13, Magic, netgen and KLayout (which signoff runs
for DRC, LVS and extraction), Yosys, OpenROAD and OpenROAD-flow-scripts under
`$FLOW_HOME`, Tcl 8.6, Python 3 with NumPy, the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off command, which the
project needs. `signoff run` judges every row of a configuration; its last
line is the verdict, and only SIGNOFF PASS is signed off.

Build the calibration logic, the drawn core (`build/layout/runrc_core.gds`
from `layout/runrc_core.tcl`) and the routed logic (`build/flow/` from
`flow/flow.tcl`, the stock OpenROAD flow on sky130hd, with its final netlist
as the kit's cells in `build/flow/runrc_cal.spice`; about 2 minutes):

    make

Run the whole circuit from a supply ramp at tt, with the calibration logic
co-simulated, and print the calibrated code and frequency (about 5 minutes of
one core):

    make demo

Run the tests (unit tests of the measurement and the logic, then
`signoff run` on every configuration in `signoff/`, then the open items):

    make test

The runs kept out of CI write their results into `doc/` (CORES sets how many
simulations run at once):

    make crossings CORES=4        # doc/crossings.md
    make mismatch-record CORES=8  # doc/records.md, 40 seeds at ss_cold and ff_hot
    make drift-record CORES=8     # doc/records.md, 4 seeds at tt and ss_cold
    make model-params CORES=3     # model/params/, the model's parameters at three corners
    make drawn-gap CORES=6        # doc/drawn_gap.md, code 32 on the schematic and the extracted core
    make model-records            # doc/model_records.md, records on the model
    make layout_plot              # doc/plots/runrc_core.png

## Tree

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, `runrc_core.spice`, which joins the four drawn blocks, and `runrc_analog.spice`, which joins the core and the other blocks with the wire loads between them |
| `layout/` | `runrc_core.tcl`, the Magic script that draws the core from the kit's device generators |
| `rtl/` | `runrc_cal.sv`, the calibration logic, and its co-simulation wrapper |
| `flow/` | the logic's OpenROAD flow: `flow.tcl`, which runs the stock ORFS flow, its `config.mk`, the SDC and the hook after the clock tree |
| `benches/` | ngspice decks and the Tcl command benches, one per row, and the block benches `delay`, `ladder_dc` and `offset` |
| `tools/` | `freq.py` (frequency from interpolated crossings), `bench.tcl` (shared by the command benches), `ladder_taps.tcl` (writes `cells/ladder.spice`), `netlist_spice.tcl` (the flow's netlist as a SPICE subcircuit of the kit's cells), `records.tcl` (the out-of-CI runs and their documents), `plots.tcl` and `layout_png.tcl` (the pictures) |
| `model/` | `runrc_osc.sv`, the real-number model, and its parameter files in `params/` |
| `tests/` | unit tests of `freq.py`, the directed Icarus testbench of `runrc_cal`, `run.tcl`, which runs both, the testbench of `runrc_cal` around the real-number model, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations `runrc.toml` and `runrc_core.toml`, the locked limits and the open items |
| `records/` | the configuration of the out-of-CI runs: the five crossing corners, the offset rows and the seeded records |
| `doc/` | the datasheet, the design review table, the design failures met, the crossing, record and model-record results, the schematic against the drawn core, and the plots |

## Blocks

| Block | Contents |
|---|---|
| ptat | pnp_05v5 Q1 and eight Q2 in a 3x3 centroid, R1 of res_high_po_0p35, five-transistor OTA with an lvt NMOS pair, unit PMOS of two W=2 L=20 fingers, vbn leg of half a unit, start-up pull-down on vbp |
| ladder | unit copy of I (pfet_01v8_lvt, two W=2 L=20 fingers), R_b = 2.95 MOhm and the R2 string below tap 0 as equal 0.69 um pieces, 63 U-shaped code steps for about 1.43 kHz a code at typical, binary tree of single lvt switches (nfet on the low taps, pfet on the high ones) with a transmission gate where a subtree's taps span both |
| follower_hi, follower_lo | unity followers with long series mirror loads and an output MIM (0.7 pF on follower_hi, 0.5 pF on follower_lo), follower_hi's lvt NMOS inputs self-cascoded, follower_lo with a standard PMOS input |
| comp_hi | two-stage nanoamp comparator, lvt NMOS pair of two W=2 L=8 fingers a side, lvt PMOS loads of two L=7 halves in series |
| comp_lo | two-stage nanoamp comparator, standard PMOS pair W=30 L=1 with its well on the tail, series NMOS loads, a clamp from the mirror to stage1 biased by replicas of the clamp and the gain stage |
| ramp | steered PMOS charge and NMOS discharge units (two W=2 L=20 fingers each), dump node held by a diode, 2.1 pF cap_mim_m3_1 in four units |
| latch | NOR SR latch with steering drivers and output buffer |
| runrc_cal | SAR search: two-flop synchroniser, 16-period wait, one discarded and 8 counted periods per bit, keep at a count of 322 or less, 512-cycle watchdog, sky130_fd_sc_hd ICG, code_in mux when cal_en is low |

The calibration logic holds its search in reset while cal_en and cal_done
are both low, so a pause of cal_en during the search restarts it from the
16-period wait. A new search after cal_done needs rst_n.

The logic bench (`logic`) runs runrc_cal around the real-number model with
the parameter files of tt, ss_cold and ff_hot in `model/params/`, each at
its corner's supply and temperature. It checks the calibrated code against
the error that cal_typical and cal_corners allow and against the SAR rule,
a dead oscillator held low or high, code_in with cal_en low, pauses of
cal_en at five points of the search and rst_n during a search, and prints
the drift of the code found at 27 C and 1.8 V over the supply and
temperature range. Six more copies of the logic start from power-up with
every flop unknown, with cal_en high or low and osc running or held, and
x_after_reset counts the outputs that are not 0 or 1 at the release of
rst_n and at every reference edge after it. A bench run takes about 5 s.

The model bench (`model`) takes the real-number model's parameters from
block runs at the corner and holds the model against the whole circuit at
code 32. A DC sweep of the code, with the ramp held, gives the settled
swing vh - vl of all 64 codes. With the loop cut at the latch, a bench
latch turns vc round 0.1 V beyond each threshold, so the ramp runs at its
own slope with both comparators attached, and a copy of the latch driven
by the comparators gives t_hi and t_lo. A second ramp run with 0.5 pF added
on vc gives C_eff and so both currents, and the swing that the comparators
see in the ramp run adds a kick of 3.9 to 4.8 mV to every code (model
bench of 52fa15b, extracted core). At each turn the ramp's inner nodes share
their charge with vc, which jumps by j_up where the charge starts and j_dn
where the discharge starts (6.6 and -0.4 mV at tt); the ramp run measures
both from the turn to the next crossing, and the model takes them off the
swing of the half that starts there. The `ramp` bench runs the first ramp
run alone for the row ramp_balance.

## Drawn core

runrc_core holds ladder, ramp, comp_hi and comp_lo and is drawn by
`layout/runrc_core.tcl`, which reads every device's size and terminals from
the cell files and draws each device as a cell of its own. The ladder unit
and the ramp's charge, reference and hold units form one common-centroid
row with dummies, and the ramp's NMOS mirror is a common centroid with a
dummy at each end. R_b and the R2 string are one row of 0.69 um strips with
a dummy strip at each end and every tap at the bottom ends where the gate
tree sits, and the four MIM units sit in a 2 by 2 array over R_b.
`signoff/runrc_core.toml` holds its DRC, LVS and the row core_start; in
`signoff/runrc.toml` the core is a leaf with its layout key, so every row
simulates its extraction.

Each comparator pair and load is drawn as below, left to right, with a
dummy of the same size at each end of its row. A load is a stack of two
series halves. Each stack takes both end places or both middle places, and
its two halves lie in opposite orientations.

| Devices | Order | Dummies |
|---|---|---|
| comp_hi pair, XMin_n_a/b (N) and XMin_p_a/b (P), nfet_01v8_lvt W=2 L=8 | N P, p-tap, P N | W=2 L=8 on vss |
| comp_hi loads, XMload_d with XMload_d_top (D) and XMload_o with XMload_o_top (O), pfet_01v8_lvt W=0.42 L=7 | D O O D | W=0.42 L=7 on vdd |
| comp_lo pair, XMin_n_a to f (N) and XMin_p_a to f (P), pfet_01v8 W=5 L=1 in a well on the tail | N P P N N P P N N P P N | W=5 L=1 tied to the tail, well ties outside them |
| comp_lo loads, XMload_d with XMload_d_low (D) and XMload_o with XMload_o_low (O), nfet_01v8 W=0.42 L=10 | D O O D | W=0.42 L=10 on vss |

In comp_lo's pair a drain faces only a drain of its own side or an end
dummy, and each side has both orientations.

The core misses its 0.02 mm2 area goal at 0.048 mm2, mostly the resistor
array. comp_lo's tail carries 38 fF of extracted wiring, most of it the
n-well of its pair, and its mirror and stage1 carry 21 and 13 fF. Magic
counts the MIM's own top metal as about 96 fF of the 133 fF of wiring on
vc, so the trim law is fitted to the extracted circuit.

`ptat_ac` and `follower_ac` break their loops inside the cell files, on the
subcircuits `ptat_loop`, `follower_hi_ota` and `follower_lo_ota`.
follower_ac loads each follower with the vh or vl port of a runrc_core,
which is the extracted core in every run that has its layout.
