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

## Results

Every figure below is from schematic simulation (no layout is drawn yet) with
the estimated wire loads of `cells/runrc_analog.spice`, at tt (1.8 V, 27 C)
unless the row says otherwise. Runs are `signoff sim signoff/runrc.toml
BENCH --corner CORNER`; CPU seconds are those of that run on one core.

RESULTS_TABLE

The whole circuit with the logic co-simulated costs about CPU_PER_MS CPU
seconds per simulated millisecond (`startup_cal` at tt), and about
CPU_PER_MS_PLAIN without the logic and its reference clock (`trim`).
`make test` took WALL_TIME of wall time on 8 cores.

Rows still open, with their measured figures, are in `signoff/pending`.

## Getting started

The tools come with the machine: ngspice 45 with d_cosim and Icarus's
`ivlng.so`, Icarus Verilog 13, Tcl 8.6, Python 3 with NumPy, the sky130A
PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
`signoff run` judges every row of `signoff/runrc.toml`; its last line is the
verdict, and only SIGNOFF PASS is signed off.

Run the whole circuit from a supply ramp at tt, with the calibration logic
co-simulated, and print the calibrated code and frequency:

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
