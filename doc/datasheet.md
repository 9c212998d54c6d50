# runrc datasheet

runrc is a 100 kHz RC relaxation oscillator with start-up self-calibration
for the always-on domain of a body-sensor SoC in SKY130. It is the SoC's
wake-up timer and replaces a 32 kHz crystal and its two pins. A PTAT current
charges and discharges a MIM capacitor between two thresholds that a copy of
the same current sets on a resistor ladder, so the current cancels and the
period is set by R2 C and the two crossing delays. At start-up the
calibration logic counts a 4 MHz reference over 8 oscillator periods per
bit, picks one of 64 ladder taps by successive approximation, holds the code
and stops its own clock.

## Block diagram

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
  clk_ref, rst_n  |                                  |  ramp   |<+ latch +--> clk_out
  cal_en, code_in |                                  | I up/dn,| | SR    |
          +-------+-----+   cal_done                 |  C      | +---+---+
          |  runrc_cal  |<-------------------------------------------+ osc
          +-------------+                            +---------+
```

ladder, ramp, comp_hi and comp_lo form the drawn timing core runrc_core.
ptat, the two followers and the latch are schematics in this release, with
estimated wire loads between the blocks. runrc_cal is routed by the stock
OpenROAD flow on sky130_fd_sc_hd.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | | 1.5 to 1.98 V, shared by the analog blocks and the logic |
| vss | supply | | ground |
| clk_out | output | vdd | oscillator clock, high while the ramp charges |
| clk_ref | input | vdd | 4 MHz reference, needed only during calibration |
| rst_n | input | async | active-low reset of the calibration logic, synchronised inside |
| cal_en | input | async | 1: run the search after reset; 0: trim follows code_in |
| code_in[5:0] | input | static | trim code used while cal_en is low |
| cal_done | output | clk_ref | rises when the search ends, then the code is held |
| trim[5:0] | output | | the code applied to the ladder, for test and for storing |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.5 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Reference clock during calibration | | 4 | | MHz |

## Electrical characteristics

The figures below come from the clean-clone `.ci/run` of commit 28e9fcf
(exit 0, SIGNOFF PASS for both configurations, with the stretch rows
printed), unless the source column says otherwise. Min and max are over the
three corners: tt (1.8 V, 27 C), ss_cold (ss, high R and C, 1.5 V, 0 C) and
ff_hot (ff, low R and C, 1.98 V, 70 C). "Extracted" means the extracted
runrc_core with ptat, the followers and the latch as schematics. The
calibration and drift rows run the whole circuit with runrc_cal
co-simulated through d_cosim.

| Parameter | Min | Typ (tt) | Max | Limit | Source |
|---|---|---|---|---|---|
| Calibrated frequency | 99.38 kHz | 99.38 kHz | 100.02 kHz | | startup_cal, extracted |
| Calibrated error from 100 kHz (a) | 0.02 % | 0.62 % | 0.62 % | 1.5 % at tt, 2 % | startup_cal, extracted |
| Calibrated code (a) | 20 | 37 | 52 | | startup_cal, extracted |
| Start-up time from a 20 us supply ramp | 28.9 us | 36.4 us | 47.7 us | 200 us | startup_cal, extracted |
| cal_done after the start of the ramp | 679 us | 747 us | 788 us | | startup_cal, extracted |
| Drift, code frozen at 27 C and 1.8 V, 0 to 70 C and 1.5 to 1.98 V | 0.63 % | 0.76 % | 1.28 % | 4 % (stretch 1.5 %) | drift, extracted |
| Trim range, code 0 to code 63 | | 157.4 to 61.6 kHz | | | trim, extracted |
| Trim step | 1.18 kHz | | 1.95 kHz | 2 kHz, monotonic | trim, extracted |
| Supply current, running, logic idle | | 1.393 uA | | 3 uA (stretch 1.5 uA) | supply, extracted, logic on the kit's cells |
| Untrimmed cover of 100 kHz, codes 2 and 61, 20 seeds at ss_cold | 17.41 kHz | | | 0 kHz | mismatch, extracted |
| The same with low R and C at ss_cold | 15.15 kHz | | | 0 kHz | mismatch_lowrc, extracted |
| Untrimmed frequency sigma at code 2 | | | 3.36 % (ss_cold) | 3 % budget, missed | `make mismatch-record` of 4102b8b, 40 seeds, extracted |
| Crossing delays t_hi, t_lo at code 32 | 0.30, 0.33 us | 0.49, 0.46 us | 0.66, 0.63 us | | ramp, extracted |
| Charge and discharge slope difference | 0.72 % | 1.98 % | 2.81 % | 5 % | ramp, extracted |
| follower_hi phase margin | 65.1 deg | 68.2 deg | 70.5 deg | 60 deg | follower_ac, follower schematic, extracted core as load |
| follower_lo phase margin | 69.4 deg | 73.2 deg | 77.6 deg | 60 deg | follower_ac, follower schematic, extracted core as load |
| PTAT loop phase margin | 88.6 deg | 88.6 deg | 88.7 deg | 60 deg | ptat_ac, ptat schematic, extracted core as load |
| PTAT start-up to within 2 % | 28.8 us | 31.5 us | 35.5 us | 50 us | ptat_start, extracted core as load |
| Runts on clk_out, mismatch sample 18 at ff_hot, code 2 | | | 0 | 0 | clean_clock, extracted |

(a) At tt the code found lies at the search's keep limit within the error
of the benches' 10 ns maximum step; "Calibration" gives what a finer step
can change.

No jitter figure is given. ngspice has no periodic noise analysis and its
devices are silent in transient, and no estimate from .noise has been made.

## Crossing delay and kick-back

The ramp bench at code 32 with the loop cut at the latch, extracted core,
at 0, 27 and 70 C at each corner's own supply: `signoff sim
signoff/runrc.toml ramp --corner tt,ss_cold,ff_hot --at temp=0,27,70` of
commit 52fa15b. t_hi runs from vc crossing vh to the latch output, t_lo
from vc crossing vl. T is the model's formula on the same run's slopes,
swing, delays and turn jumps; the crossings' part is t_hi (1 + I_up/I_dn) +
t_lo (1 + I_dn/I_up). Kick-back is each line's largest excursion from its
value at mid-ramp until 1 us after the latch turns (vbn peak to peak).

| Corner | Temperature | t_hi | t_lo | Crossings' part | T | Share | vh at comp_hi's decision | vl at comp_lo's decision | vbn at comp_hi's / comp_lo's | j_up, j_dn |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 C | 0.531 us | 0.485 us | 2.03 us | 9.39 us | 21.7 % | 4.4 mV | 4.1 mV | 7.1 / 3.2 mV | 6.2, -1.7 mV |
| tt | 27 C | 0.491 us | 0.463 us | 1.91 us | 9.33 us | 20.5 % | 4.6 mV | 4.3 mV | 7.4 / 2.7 mV | 6.6, -0.4 mV |
| tt | 70 C | 0.434 us | 0.443 us | 1.75 us | 9.29 us | 18.9 % | 4.7 mV | 4.5 mV | 7.6 / 2.3 mV | 7.2, 1.9 mV |
| ss_cold | 0 C | 0.664 us | 0.627 us | 2.58 us | 11.71 us | 22.1 % | 3.6 mV | 4.0 mV | 7.4 / 1.5 mV | 4.3, -1.8 mV |
| ss_cold | 27 C | 0.619 us | 0.604 us | 2.45 us | 11.64 us | 21.0 % | 3.9 mV | 4.2 mV | 7.8 / 1.3 mV | 5.1, -1.2 mV |
| ss_cold | 70 C | 0.569 us | 0.581 us | 2.30 us | 11.65 us | 19.7 % | 3.9 mV | 4.4 mV | 8.3 / 1.1 mV | 6.1, -0.5 mV |
| ff_hot | 0 C | 0.411 us | 0.373 us | 1.57 us | 7.30 us | 21.5 % | 5.5 mV | 4.4 mV | 6.9 / 5.4 mV | 8.1, -1.9 mV |
| ff_hot | 27 C | 0.368 us | 0.348 us | 1.43 us | 7.20 us | 19.9 % | 5.6 mV | 4.7 mV | 6.9 / 5.0 mV | 8.3, 0.1 mV |
| ff_hot | 70 C | 0.297 us | 0.328 us | 1.25 us | 7.13 us | 17.5 % | 5.9 mV | 4.9 mV | 6.2 / 5.0 mV | 7.4, 2.1 mV |

The crossings take 17.5 to 22.1 % of the period, against the 12 % share of
the plan, and their fall with temperature (-14, -11 and -20 % of the
crossings' part from 0 to 70 C at tt, ss_cold and ff_hot) more than offsets
the rise of the ramp's part (+2.4, +2.4 and +2.6 %): at code 32, T moves
-1.0, -0.5 and -2.4 %. The same relative fall at a 12 % share would leave
about +0.5, +0.8 and -0.1 %, so the larger share does not buy a smaller
drift; it stays because a shorter delay needs more comparator current,
against the supply goal. The frozen-code drift at the calibrated codes is
in the drift row above.

## Calibration

After rst_n is released with cal_en high, runrc_cal runs on clk_ref alone.
osc passes a two-flop synchroniser and its rising edges are counted. The
search waits 16 oscillator periods, then tries each bit from the MSB. It
sets the bit just after a falling edge of osc, while vh is not in use, lets
one period pass, and counts reference cycles over the next 8 periods. The
bit is kept when the count is 322 or less. The frequency falls as the code
rises, so the search ends on the lowest frequency at or above about
99.4 kHz, and the result lies within -0.6 % and +1.1 % of 100 kHz plus one
count in 322. A bit takes 10 periods and the whole search 76, about 0.76 ms
at 100 kHz. cal_done then rises, the code is held and a
sky130_fd_sc_hd__dlclkp_1 cell stops the logic's clock, so clk_ref can be
stopped.

| Event | Time at tt (startup_cal, extracted) |
|---|---|
| Supply ramp 0 to 1.8 V | 0 to 20 us |
| rst_n released (bench) | 30 us |
| First 8 periods within 2 % of each other | 36.4 us |
| cal_done | 747 us |

At tt the 8 periods of code 37 at 99.38 kHz (startup_cal of the clean-clone
`.ci/run` of 28e9fcf, extracted) span 322.0 reference cycles at 4 MHz, the
keep limit itself, so the bit is kept within the error of the benches' 10
ns maximum step, whose error on the circuit's frequency is not bounded. A
finer step can therefore end the search one code lower, still inside the
band above (-0.6 % to +1.1 % of 100 kHz, plus one count).

Any state that waits for osc also counts reference cycles, and 512 cycles
with no osc edge end it as too slow, so a dead oscillator still finishes
with cal_done high (code 0). While cal_en and cal_done are both low the
search is held in reset, so a pause of cal_en restarts it from the
16-period wait. With cal_en low the trim follows code_in through a mux and
the logic's clock stays gated. A new search needs rst_n.

## Calibration logic

| Parameter of runrc_cal | Value | Meaning |
|---|---|---|
| WAIT_PERIODS | 16 | settling periods before the first trial |
| COUNT_PERIODS | 8 | counted periods per bit |
| COUNT_LIMIT | 322 | a bit is kept at this count or less |
| WATCHDOG_CYCLES | 512 | reference cycles without an osc edge that end a state |

The routed block (`make flow`, flow bench of the same run) has 282 logic
cells (47 registers, the clock gate, the clock tree and port buffers) on a
die of 7,158 um2 (core 6,314 um2, cell area 2,965 um2), with 573 fill and
77 tap cells. Its worst setup slack is 118.3 ns and its worst hold slack
0.206 ns over the kit's ss 1.44 V and ff 1.95 V Liberty at -40 C with a 5 %
derate, with 0 routing violations.

The logic bench runs runrc_cal around the real-number model with the
parameters of each corner: 144 checks, none failing, and no output unknown
at the release of rst_n or at any reference edge after it (405,486
samples).

## Area

| Block | Area | Source |
|---|---|---|
| runrc_core (ladder, ramp, comp_hi, comp_lo) | 47,641 um2 | `signoff/runrc_core.toml`, layout |
| runrc_cal | 7,158 um2 die, 2,965 um2 of cells | flow bench |
| ptat, followers, latch | not drawn | |

The core misses its area goal of 0.02 mm2, mostly through the resistor
array.

## Real-number model

model/runrc_osc.sv gives the period from the block parameters of one
corner:

T = C_eff ((dV - j_up)/I_up + (dV - j_dn)/I_dn) + t_hi (1 + I_up/I_dn) + t_lo (1 + I_dn/I_up)

dV is the swing of the selected code at the follower outputs, C_eff the
capacitance on vc with both comparator inputs, switches and wire, t_hi
and t_lo the delays from each crossing to the latch output at the ramp's own
slope, and j_up and j_dn the jumps of vc where the charge and the discharge
start, when the ramp's inner nodes share their charge with vc. The jumps
are held over temperature and supply. Temperature and supply enter
through linear coefficients taken from runs at 0 and 70 C and at 1.5 and
1.98 V. The parameter files of the three
corners are in model/params/ (`make model-params`). The model has no noise.

| Corner | C_eff | I_up | I_dn | t_hi | t_lo | j_up | j_dn | dV at code 32 | Model at code 32 | Transistors | Difference (limit 1 %) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.460 pF | 151.7 nA | 148.8 nA | 0.491 us | 0.463 us | 6.6 mV | -0.4 mV | 0.2296 V | 107.23 kHz | 107.04 kHz | 0.18 % |
| ss_cold | 2.717 pF | 127.8 nA | 124.3 nA | 0.664 us | 0.627 us | 4.3 mV | -1.8 mV | 0.2128 V | 85.42 kHz | 85.31 kHz | 0.13 % |
| ff_hot | 2.212 pF | 190.2 nA | 188.9 nA | 0.297 us | 0.328 us | 7.4 mV | 2.1 mV | 0.2567 V | 140.22 kHz | 139.60 kHz | 0.45 % |

The model bench of the same run takes these from block runs of the
extracted core at the corner and compares the model in Icarus with the
whole circuit at code 32; dV is the settled swing plus the kick seen in the
ramp run. Both frequency columns come from the benches' 10 ns maximum step,
the model's through the block runs that give its parameters. That step's
error on the circuit's frequency is not bounded and is as large as these
differences, so the differences hold at that step only. On the model
(`doc/model_records.md`, `make model-records` of b7a6765), the code found
at 27 C drifts at most 0.35, 0.58 and 0.55 % over 0 to 70 C and 1.5 to 1.98
V at tt, ss_cold and ff_hot, and 100 random parts per corner drawn from the
measured untrimmed sigma all calibrate within 0.86, 0.89 and 1.27 %. The
extracted circuit drifts 0.76, 1.28 and 0.63 % (drift row above), so the
model's drift reads up to 0.7 points low at ss_cold: its linear temperature
and supply terms do not follow the circuit, and away from code 32 it has
not been held against the circuit since the turn jumps were added.

## Curves

![Frequency of each period through start-up and calibration, tt](plots/startup.png)

![Frequency against trim code, tt](plots/trim.png)

![Frozen-code frequency against temperature per corner, 1.8 V](plots/drift.png)

![Untrimmed frequency at codes 2 and 61 over the 20 mismatch seeds, ss_cold](plots/mismatch.png)

![runrc_core as drawn](plots/runrc_core.png)

The first four plots are drawn by `tools/plots.tcl` from the run folder of
the `.ci/run` above (extracted core), the layout by `make layout_plot`.

## Not met

- Untrimmed sigma budget of 3 % at ss_cold: 3.36 % (`make mismatch-record`
  of 4102b8b), after three recorded attempts (`doc/failures.md`).
- Crossing delays' share of 12 % of the period: 17.5 to 22.1 % ("Crossing
  delay and kick-back" above).
- Core area goal of 0.02 mm2: 0.048 mm2.
- Mismatch sample 20 at ff_hot shows runts of the solver with the benches'
  10 ns step; a 1 ns step with reltol 1e-4 shows none (`doc/failures.md`).
