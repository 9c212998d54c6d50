Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner. The table keeps each finding with its
failing case, its severity, the fix we took and the test or run that shows
it. A second review of the plan added findings 17 and 18. Where a test
belongs to a part that is not built yet, the table says so and the part
stands in ``signoff/pending``. Figures in the failing-case and fix columns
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
       The model bench and the model's ideal-core test come with the model
       and are pending.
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
       corner. The slow-passives-hot and fast-passives-cold runs outside CI
       have not been run yet.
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
     - ``delay`` bench slopes at every corner; ``supply``.
   * - 8
     - With osc stopped the logic waits for ever, cal_done never rises and
       the reference clock keeps running.
     - risk
     - 512 reference cycles without an osc edge end any waiting state as
       too slow.
     - Logic testbench cases ``stuck_low_*`` and ``stuck_high_*``.
   * - 9
     - rst_n rising with cal_en low loads code 0 and gates the clock, so a
       later code_in is ignored.
     - risk
     - With cal_en low, trim follows code_in through a mux.
     - Logic testbench cases ``code_in_*`` and ``done_then_code_in``.
   * - 10
     - C taken from the MIM alone and T_D from a bare comparator leave the
       model 3 to 4 % off.
     - breaks model_agreement
     - Ramp bench for C_eff and both currents, comparator plus latch at the
       corner's slope.
     - Model bench, pending with the model.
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
     - Not built yet: ``runrc_core`` stands in ``signoff/pending``.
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
