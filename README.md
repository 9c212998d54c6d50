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

## Datasheet

Every figure below comes from schematic simulation, with the estimated wire
loads of `cells/runrc_analog.spice`; no layout is drawn yet. The first table
is at tt (1.8 V, 27 C).

| Figure | Value | Bench, corner | Run seconds |
|---|---|---|---|
| Calibrated frequency, error from 100 kHz | 99.71 kHz, 0.29 % | startup_cal, tt | 868 |
| Calibrated code | 39 | startup_cal, tt | |
| Start-up time (first 8 periods within 2 %) | 22.4 us from the start of the ramp | startup_cal, tt | |
| cal_done | 731 us | startup_cal, tt | |
| Supply current, running, logic idle | 1.39 uA | supply, tt | 78 |
| Trim range | 152.4 kHz (code 0) to 68.1 kHz (code 63) | trim, tt | 1405 |
| Trim step | 1.18 to 1.60 kHz | trim, tt | |
| Drift with the code frozen at 27 C and 1.8 V | 2.20 % | drift, tt | 1321 |
| follower_hi, follower_lo phase margin | 69.5, 71.1 deg | follower_ac, tt | 2 |
| PTAT loop phase margin | 83.7 deg | ptat_ac, tt | 2 |
| PTAT start-up from a 20 us ramp | 22.2 us | ptat_start, tt | 77 |
| t_hi, t_lo at the ramp slope with the latch load | 0.139, 0.156 us | delay, tt | 27 |

The other corners, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cal_corners (cal_typical at tt) | 2 % (1.5 %) | 0.29 %, code 39 | 0.70 %, code 22 | 0.47 %, code 55 |
| start_time | 200 us | 22.4 us | 27.5 us | 22.9 us |
| drift | 4 % | 2.20 % | 2.23 % | 2.07 % |
| drift_stretch (printed only) | 1.5 % | 2.20 % | 2.23 % | 2.07 % |
| mismatch_cover, 20 fixed seeds | 0 kHz | | 2.40 kHz, worst sample | |
| follower_hi_pm | 60 deg | 69.5 | 71.2 | 67.8 |
| follower_lo_pm | 60 deg | 71.1 | 73.6 | 68.1 |
| ptat_loop_pm | 60 deg | 83.7 | 83.6 | 83.9 |
| ptat_start | 50 us | 22.2 us | 22.7 us | 21.9 us |

The figures come from `make test` on a clean clone of commit 9706eb5 (8
cores, 1417 s of wall time); a later clean-clone run of 1d853f2, whose
changes since are comments and a faster runt check, gave the same figures in
1309 s. t_hi and t_lo are the exception: they come from
`signoff sim signoff/runrc.toml delay --corner tt`, because no row uses the
delay bench. Run seconds are the wall time of each bench's run inside the
9706eb5 run, on one core each with no more runs than cores, so they are close
to CPU seconds. The whole circuit costs about 670 CPU seconds per simulated
millisecond with the logic and its 4 MHz reference co-simulated
(`startup_cal`, 1.3 ms) and about 510 to 560 without them (`trim`, 2.78 ms;
`drift`, 2.36 ms in five runs). Every
whole-circuit run but `supply` uses a 10 ns maximum step, which reads the
period about 0.15 % short against a 5 ns step.

![Frequency of each period through start-up and calibration](doc/plots/startup.png)
![Frequency against trim code](doc/plots/trim.png)
![Frozen-code frequency against temperature](doc/plots/drift.png)

The plots are drawn by `tools/plots.tcl` from the same run.

Rows and parts still open are in `signoff/pending`, which `make test`
prints. The real-number model, the logic bench around it, the OpenROAD flow
of the logic, the drawn timing core and the planted faults are not built
yet.

## Getting started

The tools come with the machine: ngspice 45 with d_cosim and Icarus's
`ivlng.so`, Icarus Verilog 13, Tcl 8.6, Python 3 with NumPy, the sky130A
PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
`signoff run` judges every row of `signoff/runrc.toml`; its last line is the
verdict, and only SIGNOFF PASS is signed off.

Run the whole circuit from a supply ramp at tt, with the calibration logic
co-simulated, and print the calibrated code and frequency (about 15 minutes
of one core):

    make demo

Run the tests (unit tests of the measurement and the logic, then
`signoff run` on every configuration in `signoff/`, then the open items):

    make test

## Tree

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `runrc_analog.spice`, which joins them with the wire loads |
| `rtl/` | `runrc_cal.sv`, the calibration logic, and its co-simulation wrapper |
| `benches/` | ngspice decks and the Tcl command benches, one per row, and the block benches `delay` and `ladder_dc` |
| `tools/` | `freq.py` (frequency from interpolated crossings), `bench.tcl` (shared by the command benches), `ladder_taps.tcl` (writes `cells/ladder.spice`) |
| `tests/` | unit tests of `freq.py`, the Icarus testbench of `runrc_cal` and `run.tcl`, which runs both |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | the design review table and the design failures met |

## Blocks

| Block | Contents |
|---|---|
| ptat | pnp_05v5 Q1 and eight Q2 in a 3x3 centroid, R1 of res_high_po, five-transistor OTA with an lvt NMOS pair, vbn leg, start-up pull-down on vbp |
| ladder | PMOS unit copy of I, R_b = 3.33 MOhm, R2 string with 64 taps for a constant 1.25 kHz step at typical, binary tree of single lvt switches (nfet on the low taps, pfet on the high ones) |
| follower_hi, follower_lo | unity followers, lvt NMOS and lvt PMOS input |
| comp_hi, comp_lo | two-stage nanoamp comparators, lvt NMOS and lvt PMOS input |
| ramp | steered PMOS charge and NMOS discharge units, dump node held by a diode, 2.1 pF cap_mim_m3_1 in four units |
| latch | NOR SR latch with steering drivers and output buffer |
| runrc_cal | SAR search: two-flop synchroniser, 16-period wait, one discarded and 8 counted periods per bit, keep at a count of 322 or less, 512-cycle watchdog, sky130_fd_sc_hd ICG, code_in mux when cal_en is low |

The calibration logic holds its search in reset while cal_en and cal_done
are both low, so a pause of cal_en during the search restarts it from the
16-period wait. A new search after cal_done needs rst_n.

The timing core will be drawn as one cell, runrc_core, holding ladder, ramp,
comp_hi and comp_lo, so that the ladder's unit and the ramp's charge and
reference units form one common-centroid group and the wiring between them
is checked by LVS and extracted. Until then every row runs on the schematic.

`ptat_ac` and `follower_ac` break their loops inside the cell files, on the
subcircuits `ptat_loop`, `follower_hi_ota` and `follower_lo_ota`, so those
two benches will keep simulating the schematic once the blocks are drawn.
