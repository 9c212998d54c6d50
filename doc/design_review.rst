Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner. The table keeps each finding with its
failing case, its severity, the fix we took and the test or run that shows
it. A second review of the plan added findings 17 and 18, and a review of
the first circuit, run at the crossings of the ranges and with more
mismatch samples, added findings 19 to 24, and a review of the drawn
circuit against its schematic added findings 25 to 34. Where a test
belongs to a part that is not built yet, the table says so and the part
stands in ``signoff/pending``; findings 28 to 30 are not built yet. Figures in the failing-case and fix columns
are the review's arithmetic on the kit's models and the plan, not
simulation; a figure in the test column names the bench that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The crossing delay acts twice per half period (overshoot, then the
       way back), so a model with one delay per half reads 2.9 % short at
       tt and 3.9 % at ss_cold.
     - breaks model_agreement
     - T_D = t_hi + t_lo and T = 2 (R2 C + T_D) in the budgets and the model.
     - ``delay`` bench at tt (schematic): dV over each printed slope plus
       2 (t_hi + t_lo) gives 9.318 us against the 9.312 us period it
       measures (0.06 %).
       The ideal core of ``tests/cases/ideal_core.sp`` (ngspice, unequal
       currents, fixed delays) gives 11.581 us against the model formula's
       11.574 us (``make unit``, suite ideal), where one delay per half
       would give 10.5 us. ``model`` bench at every corner (extracted core,
       ``.ci/run`` of c966bea): 0.008, 0.38 and 0.09 % at tt, ss_cold and
       ff_hot.
   * - 2
     - 150 ns per crossing cannot be met at 100 nA on a 71 mV/us ramp; with
       the old centring ss_cold needed codes 0 to 3.
     - breaks a budget and cal_corners
     - Budget of 0.35 us (tt) and 0.55 us (ss_cold) per crossing, and
       R2nom C = 4.4 us.
     - ``delay`` bench, comparator plus latch at the corner's slope;
       ``startup_cal`` and ``mismatch`` at ss_cold.
   * - 3
     - The geometric trim leaves the slow end beyond the two spare codes
       once T_D, the temperature coefficient and the MIM edge are counted.
     - breaks a budget, risks mismatch_cover and trim_step
     - Taps for a constant 1.25 kHz step at typical, 145 to 66 kHz.
     - ``trim`` (tt), ``mismatch`` (ss_cold), ``startup_cal`` at every
       corner. ``make crossings`` ran the passive crossings (slow
       transistors with low passives cold, fast transistors with high
       passives hot) with a calibration from a supply ramp
       (``doc/crossings.md``); ``mismatch_cover_lowrc`` holds the first.
   * - 4
     - pfet_01v8 units on vbp need about 1.2 V of Vsg, below the OTA's
       floor at 1.5 V, so I falls to a third at ss, 0 C.
     - breaks start_time, cal_corners, drift
     - Every unit, mirror load and PMOS pair on vbp is pfet_01v8_lvt.
     - ``ptat_start`` and ``startup_cal`` at ss_cold; ``drift`` at 1.5 V.
   * - 5
     - An NMOS-input reader with pfet_01v8 loads saturates only to 1.03 V at
       ff, 70 C, 1.5 V, below vh = 1.06 V.
     - breaks drift at 1.5 V
     - lvt PMOS loads on the high side, lvt PMOS pairs on the low side.
     - ``follower_ac`` at every corner; ``drift`` on the ff process at
       70 C and 1.5 V.
   * - 6
     - vbp carries about 1.6 pF of gates; the OTA alone slews it in 38 to
       77 us, past the 50 us start-up row.
     - breaks ptat_start
     - Start-up pull-down on vbp, released by a current sense.
     - ``ptat_start`` at every corner, 20 us ramp for the row, 1 us and
       1 ms ramps printed.
   * - 7
     - Ramp sources switched off each half period fall into triode and
       step every copy on vbp by about 15 %.
     - risks model_agreement and drift
     - Both sources always on and steered to a held dump node.
     - ``delay`` bench slopes; ``ramp`` at every corner (extracted core,
       ``.ci/run`` of c966bea): the charge and discharge slopes differ by
       1.33, 2.53 and 0.02 %, held by the row ramp_balance; ``supply``.
   * - 8
     - With osc stopped the logic waits for ever, cal_done never rises and
       the reference clock keeps running.
     - risk
     - 512 reference cycles without an osc edge end any waiting state as
       too slow.
     - Logic testbench cases ``stuck_low_*`` and ``stuck_high_*``; the
       ``logic`` bench around the model holds osc low and high at each
       corner's parameters (cal_done after 3,592 cycles, code 0).
   * - 9
     - rst_n rising with cal_en low loads code 0 and gates the clock, so a
       later code_in is ignored.
     - risk
     - With cal_en low, trim follows code_in through a mux.
     - Logic testbench cases ``code_in_*`` and ``done_then_code_in``; the
       ``logic`` bench writes code_in after reset with cal_en low at each
       corner's parameters.
   * - 10
     - C taken from the MIM alone and T_D from a bare comparator leave the
       model 3 to 4 % off.
     - breaks model_agreement
     - Ramp bench for C_eff and both currents, comparator plus latch at the
       corner's slope.
     - ``model`` bench at every corner: C_eff from two ramp runs, 0.5 pF
       apart, t_hi and t_lo from the comparators and a latch copy at the
       ramp's own slope. The settled swing left the model 0.95 % fast at
       ss_cold, so the comparators' kick on the followers, taken at code 32,
       is added (``doc/failures.md``, Model); 0.38 % worst after.
   * - 11
     - A bit takes 10 periods, so calibration ends near 0.9 ms at ss and a
       1 ms run leaves too little to measure.
     - risk to cal_corners
     - 76 periods; the run lasts up to 1.3 ms and fails unless cal_done
       rose and 8 periods followed.
     - ``startup_cal`` at ss_cold; ``freq.py startup`` fails without
       cal_done or without 9 periods after it (unit test
       ``test_no_done_fails``).
   * - 12
     - A signed error fails a lone max inside the limit, and a "settled for
       good" t_osc reads about 0.8 ms because the search moves the period.
     - breaks start_time and the error rows
     - Errors printed as magnitudes; t_osc is the start of the first 8
       periods within 2 % of each other, before the first trim change.
     - Unit tests ``test_error_is_a_magnitude``,
       ``test_steady_start_skips_the_settling`` and
       ``test_steady_start_must_come_before_the_search``.
   * - 13
     - res_high_po and res_generic_po both have positive temperature
       coefficients in the kit's models, so no mix cancels.
     - technique not available
     - R2 is res_high_po alone; the drift row is met without it and the
       stretch row is printed.
     - ``drift`` at every corner, drift_stretch printed.
   * - 14
     - A stretch attempt through T_D alone costs 2.3 % of drift from supply
       and two codes of cover.
     - risks drift and mismatch_cover
     - No stretch attempt in the first circuits.
     - ``drift``, ``mismatch``.
   * - 15
     - 0.35 um wide units are a quarter head resistance, which has no
       temperature coefficient in the model.
     - risk
     - R2 pieces 0.69 um wide; no reliance on the heads.
     - ``trim``, ``drift``.
   * - 16
     - The PTAT OTA's polarity was not stated; the wrong one latches at a
       rail.
     - risk
     - Node B (R1 over the Q2 bank) on the input at the mirror's diode
       side.
     - ``ptat_ac`` (phase margin and a positive DC loop gain) and
       ``ptat_start`` at every corner.
   * - 17
     - The ladder's PMOS unit and the ramp's charge and reference units are
       in separate leaf cells, so their common-centroid group and the wiring
       between the drawn cells (vc, its coupling to chg) cannot be drawn,
       checked or extracted, while the extracted-core rows could still pass.
     - breaks the extracted-core rows
     - The drawn core is one cell, runrc_core, holding ladder, ramp and both
       comparators with the three units in one group; its DRC, LVS and
       extracted netlist feed those rows.
     - ``signoff run signoff/runrc_core.toml``: DRC zero in both decks, LVS
       match and core_start at tt, ss_cold and ff_hot on the extracted core;
       every row of ``signoff/runrc.toml`` simulates the extracted core.
   * - 18
     - cal_en falls just after a counted edge at code 40 and rises just
       before a later edge: almost a period of reference cycles is lost, the
       bit is kept and the search ends at code 40, 5 % low, with cal_done
       high.
     - wrong code with cal_done high
     - While cal_en and cal_done are both low the search is held in its
       reset state, so raising cal_en starts again from the 16-period wait.
     - Logic testbench cases ``pause_done``, ``pause_code_36`` and
       ``pause_restarted``; the last two fail on the logic without the fix.
       The ``logic`` bench pauses cal_en in five states of the search at
       each corner's parameters.
   * - 19
     - Offsets set the untrimmed spread: 10.4 % period sigma at ss_cold from
       comparator pairs of W 2 L 1 (11 to 12 mV each), and CI's 20 seeds pass
       by luck.
     - breaks mismatch_cover in production
     - Comparator pairs and loads, follower pairs and loads sized for 2.5 and
       2 mV; comp_lo gets a standard-Vt pair, series loads and a clamp that
       keeps stage1 off the rail; every matched current unit is W=4 L=20.
     - ``offset`` bench (``records/runrc_records.toml``, 40 samples,
       schematic): comp_hi 2.1 and 1.8 mV, comp_lo 2.37 and 2.21 mV,
       follower_hi 1.6 and 1.5 mV, follower_lo 1.6 and 1.4 mV at ss_cold and
       ff_hot. ``make mismatch-record`` (extracted core, 40 seeds):
       the untrimmed frequency's sigma at
       code 2 is 3.22 % at ss_cold and 2.00 % at ff_hot, worst cover 6.62 and
       14.81 kHz (one ff_hot sample failed on a numerical runt). The 3 %
       budget is missed after three recorded attempts and stays in
       ``signoff/pending``. CI's ``mismatch`` row keeps 20 seeds.
   * - 20
     - The trim range sat off centre at the crossings: f(61) = 96.0 kHz at
       ss, low passives, 0 C, 1.5 V, and 3 of 20 seeds missed.
     - breaks mismatch_cover at a crossing
     - Law refitted to the extracted circuit: 151.9 kHz at code 0 and
       1.432 kHz a code at tt, with T_D 1.20 us and C 2.33 pF read off the
       extracted whole circuit; nominal 100 kHz lies 16.5 kHz or more inside
       codes 2 and 61 at the three corners and the five crossings.
     - ``mismatch`` nominal runs at the eight corners (extracted core): the
       thinnest ends are f(2) = 117.5 kHz at ss_cold and f(61) = 83.5 kHz at
       ff, 70 C, 1.5 V with low passives. The crossing that broke stands as
       the row ``mismatch_cover_lowrc`` of ``signoff/runrc.toml`` (20 seeds
       at ss_cold with the low passive sections).
   * - 21
     - Frozen-code drift grows with mismatch, because an offset is fixed in
       mV while the swing is PTAT.
     - risks drift on real parts
     - The offset fix of finding 19.
     - ``make drift-record`` (4 seeds at tt and ss_cold, extracted core):
       worst 1.36 % at tt and
       1.87 % at ss_cold against 1.23 and 1.83 % nominal, so mismatch moves
       drift by about 0.2 % (sigma 0.18 and 0.19 %).
   * - 22
     - The threshold tree uses single lvt devices, not the transmission gates
       that the specification names, and the choice was recorded nowhere.
     - risk, undocumented deviation
     - Kept, because it halves the whole circuit's CPU time. A single nfet
       serves taps up to 0.95 V at 70 C and a single pfet taps down to
       0.70 V at 0 C; a subtree whose taps span both windows gets a
       transmission gate (2 of 126 switches with the present law).
     - ``make crossings`` (``doc/crossings.md``, ladder_dc at the five
       crossings, schematic ladder): every tap reached in order (steps 78 to
       126 % of the law's), settling 10.5 to 19.5 us after the largest code
       step with a count error of 0.048 step or less, and at most 4.2 uV
       between vh_tap and the selected tap (gmin leakage included).
   * - 23
     - follower_ac drove vh only to 1.06 V, below the 1.12 V the ladder
       reaches at 70 C and 1.5 V.
     - bench gap
     - follower_ac adds vh at the top of its range for the corner's
       temperature (0.93, 1.03, 1.20 V at 0, 27, 70 C), at the corner's
       supply and at 1.5 V.
     - ``follower_ac`` at every corner in CI; worst pm_hi_deg 65.1 at ff,
       70 C, 1.5 V, low passives (``doc/crossings.md``).
   * - 24
     - The schematic wrote res_high_po w=0.69 and w=0.35 while Magic draws
       and extracts the fixed-width devices, said to read 6.5 and 13.9 %
       higher.
     - breaks centring and headroom at extraction
     - Every resistor is written as sky130_fd_pr__res_high_po_0p69 or _0p35.
       In the models that signoff loads (libs.tech/combined) both names give
       the same value, 46.77 kOhm for 0.69 by 98.19 um at tt and 27 C; the
       higher values belong to libs.tech/ngspice, which no bench loads.
     - LVS of runrc_core matches every resistor; ``ladder_dc`` at ff, 70 C,
       1.5 V, low passives: 0.51 V of headroom at the top tap
       (``doc/crossings.md``).
   * - 25
     - The schematic did not predict the drawn circuit: every W=4 L=20 unit
       was drawn as two W=2 fingers, which the kit's models bin
       differently, and the schematic ran 16 to 17 % fast of the
       extraction at code 32. The ladder's windows were read at 150 nA,
       8 % low.
     - breaks the schematic as a design view; risks the tap windows
     - Every device in the cell files is written with the finger width and
       count that layout/runrc_core.tcl draws, ptat's units the same way.
       tools/ladder_taps.tcl takes 149.3 nA at 27 C from ladder_dc biased
       by ptat.
     - ``make drawn-gap`` (``doc/drawn_gap.md``): the whole circuit at code
       32, schematic against extracted, at tt, ss_cold and ff_hot, with the
       difference laid on the ramp, the turns and the crossings (runs of
       52fa15b): the drawn core runs 13.2, 13.0 and 12.8 % slower, its
       period 15.1, 14.9 and 14.7 % longer, of which the ramp's part
       (C_eff 0.16 to 0.18 pF higher, the wire on vc) gives 7.3, 6.0 and
       8.5 %, the crossings (wire inside the comparators) 9.0, 9.4 and
       7.7 %, the turns' jumps -1.5, -0.8 and -2.0 %, leaving 0.2 to 0.5 %.
       ``ladder_dc`` at every corner in CI, and at 70 C and 1.5 V in
       ``make crossings`` of 4102b8b (``doc/crossings.md``): at
       ff_hot_lowvdd and sf_hot_lowvdd the top tap keeps 0.52 and 0.50 V of
       headroom, every tap is reached in order, and the tree's worst DC
       error is 3.6 and 4.1 uV.
   * - 26
     - The crossing delay was a fifth of the period, and T_D fell with
       temperature faster than R2 rose.
     - sets the drift and the schematic gap
     - T_D is kept at about a fifth of T, and comp_lo's inner wiring is
       shortened (tail 38 fF, mirror 21 fF, stage1 13 fF). The bias was not
       changed: a shorter delay needs more comparator current, against
       supply_stretch. T_D's fall with temperature more than cancels the
       ramp's rise at this share, so the finding stays open in
       ``signoff/pending`` (crossing_share).
     - ``ramp`` bench with ``--at temp=0,27,70`` at tt, ss_cold and ff_hot,
       extracted core of 52fa15b (table in ``doc/datasheet.md``, "Crossing
       delay and kick-back"): the crossings are 17.5 to 22.1 % of T, and at
       code 32 T moves -1.0, -0.5 and -2.4 % from 0 to 70 C; the same
       relative fall at a 12 % share would give about +0.5, +0.8 and
       -0.1 %. ``drift`` at the three corners (row 27).
   * - 27
     - The swing moved with the supply: the followers' combined offset went
       from 0.55 to 3.63 mV between 1.5 and 1.98 V, because follower_hi's
       mirror diode follows vdd while its output sits at the input.
     - sets drift_stretch
     - follower_hi's inputs are self-cascodes (W=6 L=8 under W=24 L=1 on
       the same gate), so the matching device's drain no longer sees vdd.
       Output MIM 0.7 pF for the margin. follower_lo was flat already.
     - ``offset`` of ``records/runrc_records.toml`` with ``--samples 0
       --at vdd=1.5,1.8,1.98`` (schematic): follower_hi at the lowest code
       0.10, 0.28, 0.37 mV at tt, 0.07, 0.30, 0.41 mV at ss_cold and 0.10,
       0.25, 0.32 mV at ff_hot (was 0.90 to 4.01 mV); follower_lo 0.40,
       0.72 and 0.06 mV at the three corners, within 0.02 mV over the
       supply. ``drift`` at the three corners, extracted core of acd8405:
       0.76, 1.28 and 0.63 % at tt, ss_cold and ff_hot (was 1.21, 1.83 and
       1.11 %).
   * - 28
     - model_agreement at code 32 replays the run that fits the model, and
       away from code 32 the model reads low (-1.93 % at code 63, tt).
     - the model misleads chip simulation at the codes in use
     - Not built yet. The part stands in ``signoff/pending``
       (model_every_code).
     - none yet
   * - 29
     - trim_step is judged on one period a code with a 10 ns step.
     - trim rows measure solver noise
     - Not built yet. The part stands in ``signoff/pending``
       (trim_resolution).
     - none yet
   * - 30
     - The routed logic is never run, only idled in the supply deck.
     - risk to every calibration row
     - Not built yet. The part stands in ``signoff/pending``
       (routed_logic_sim).
     - none yet
   * - 31
     - The comparator loads were not common-centroid, and comp_lo's series
       stacks sat side by side in one orientation.
     - offset and kick-back
     - comp_hi's loads are now series halves of L=7, and both comparators'
       loads are drawn D O O D with end dummies, each stack's halves in
       opposite orientations. The README's "Drawn core" gives every pattern.
     - LVS of runrc_core (454 devices match). Kick-back at ss_cold, ``ramp``
       bench with ``--at temp=0,27,70``, extracted core of 52fa15b, as the
       excursion from mid-ramp to 1 us after each decision: at ss_cold vh
       moves 3.6 to 3.9 mV at comp_hi's decision and vl 4.0 to 4.4 mV at
       comp_lo's, and vbn 7.4 to 8.3 mV peak to peak at comp_hi's (table in
       ``doc/datasheet.md``).
   * - 32
     - follower_ac loaded follower_lo with a hand copy of the wrong device
       and 15 fF of wire.
     - bench did not measure its row
     - Each follower drives the vh or vl port of a runrc_core of its own, so
       the comparator's input stage comes from the cell files and the wire
       from the extraction (8.2 fF on vh and 22.7 fF on vl inside the
       core).
     - ``follower_ac`` at every corner in CI, extracted core (clean-clone
       ``.ci/run`` of 28e9fcf): follower_hi 68.2, 70.5 and 65.1 deg,
       follower_lo 73.2, 77.6 and 69.4 deg at tt, ss_cold and ff_hot; at the
       five crossings (``make crossings`` of 4102b8b) at least 65.3 and
       70.2 deg.
   * - 33
     - The current was spent where the budget did not put it (ptat's vbn leg
       a full unit), and the supply deck ran with a 50 ns step.
     - supply_stretch
     - ptat's vbn leg is half a unit. The supply deck runs at the 10 ns step
       of the other whole-circuit benches, and freq.py fails a runt in its
       measured periods. The ramp's reference leg and dump hold are
       unchanged.
     - ``supply`` at tt, extracted core of acd8405: 1.391 uA (1.361 uA on
       the schematic), against 1.53 uA before; 1.393 uA averaged from the
       second rise in the clean-clone ``.ci/run`` of 28e9fcf. ptat_start
       gives ptat 461 nA at tt.
   * - 34
     - A mismatch sample at ff_hot put runts on clk_out at comp_lo's
       decisions.
     - a clock with runts at the fast corner
     - None in the circuit. A rerun of the sample with a 1 ns step and
       reltol 1e-4 gives one clean edge where the 10 ns step flips the latch
       with set at 0.22 V, a wrong solution of the solver (doc/failures.md).
     - The own row clean_clock_ff (``clean_clock`` bench, mismatch sample 18
       at ff_hot, code 2, 30 to 80 us): 5 runts on the extracted core of
       1c03685, none on the present core (0 runts in 9 periods in the
       clean-clone ``.ci/run`` of 28e9fcf). On the present draw sample 20 at
       ff_hot shows the same runts in ``make mismatch-record``, and none with
       a 1 ns step and reltol 1e-4; it stands in ``signoff/pending``
       (solver_runts).
