// Self-checking testbench of runrc_cal around the real-number model of the oscillator.
`timescale 1ns / 1ps

package runrc_logic_checks;

  function automatic int unknown_bits(input logic [5:0] code, input logic done);
    int count;
    count = 0;
    for (int index = 0; index < 6; index++)
      if (code[index] !== 1'b0 && code[index] !== 1'b1) count++;
    if (done !== 1'b0 && done !== 1'b1) count++;
    return count;
  endfunction

endpackage

// RESET TEST
// One copy of the logic and the model from power-up, with rst_n high at
// first so that every flop starts unknown. Outputs are sampled at every
// reference edge from the first release of rst_n, at the release itself and
// just before the first edge after it.
module runrc_reset_check
  import runrc_logic_checks::*;
#(
  parameter bit CAL_EN   = 1'b1,
  parameter int OSC_MODE = 0,      // 0 model, 1 held low, 2 held high
  parameter int WINDOW   = 8000    // reference cycles after the second release
) (
  input logic clk_ref
);

  localparam real REF_HALF_NS = 125.0;

  logic       rst_n = 1'b1;
  logic       cal_en = CAL_EN;
  logic [5:0] code_in = 6'd21;
  logic       model_enable = 1'b0;
  logic       clk_out;
  logic       osc;
  logic [5:0] trim;
  logic       cal_done;

  int    unknown = 0;
  int    samples = 0;
  bit    watching = 1'b0;
  bit    finished = 1'b0;
  string params;

  runrc_osc model (
    .enable  (model_enable),
    .trim    (trim),
    .clk_out (clk_out)
  );

  assign osc = (OSC_MODE == 0) ? clk_out : (OSC_MODE == 2);

  runrc_cal dut (
    .clk_ref  (clk_ref),
    .rst_n    (rst_n),
    .osc      (osc),
    .cal_en   (cal_en),
    .code_in  (code_in),
    .trim     (trim),
    .cal_done (cal_done)
  );

  task automatic sample;
    unknown += unknown_bits(trim, cal_done);
    samples++;
  endtask

  always @(clk_ref) if (watching) sample();

  // The release falls between reference edges, so the samples at the
  // release and just before the next edge see the state left by reset.
  task automatic release_reset;
    real next_edge_ns;
    rst_n    = 1'b1;
    watching = 1'b1;
    #0.001;
    sample();
    next_edge_ns = ($floor($realtime / REF_HALF_NS) + 1.0) * REF_HALF_NS;
    #(next_edge_ns - $realtime - 0.001);
    sample();
  endtask

  initial begin
    if (!$value$plusargs("params_tt=%s", params)) $fatal(1, "runrc_reset_check: no +params_tt");
    model.load(params);
    model_enable = 1'b1;

    // first reset from power-up
    #1130.0;
    rst_n = 1'b0;
    #2207.0;
    release_reset();

    // second reset in the middle of a search or of the watchdog waits
    repeat (1000) @(posedge clk_ref);
    #61.0;
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    #43.0;
    release_reset();
    repeat (WINDOW) @(posedge clk_ref);

    watching     = 1'b0;
    model_enable = 1'b0;
    finished     = 1'b1;
    $display("# reset test, cal_en %0d, osc mode %0d: %0d unknown in %0d samples, cal_done %b, trim %0d",
             CAL_EN, OSC_MODE, unknown, samples, cal_done, trim);
  end

endmodule


module runrc_logic_tb
  import runrc_logic_checks::*;
;

  localparam real REF_HALF_NS = 125.0;        // 4 MHz reference
  localparam real TARGET_HZ   = 100.0e3;
  localparam int  RUN_CYCLES  = 800000;       // whole bench
  localparam int  EDGE_CYCLES = 400;          // wait for two rising edges of clk_out
  localparam int  RUNNING     = 0;
  localparam int  STUCK_LOW   = 1;
  localparam int  STUCK_HIGH  = 2;

  // CORNERS
  // Conditions of the signoff corners and the calibrated error that the rows
  // cal_typical and cal_corners allow there.
  string CORNER_NAMES [3] = '{"tt", "ss_cold", "ff_hot"};
  real   CORNER_TEMPS [3] = '{27.0, 0.0, 70.0};
  real   CORNER_VDDS  [3] = '{1.8, 1.5, 1.98};
  real   ERROR_LIMITS [3] = '{1.5, 2.0, 2.0};
  logic [5:0] CODE_IN_VALUES [3] = '{6'd45, 6'd12, 6'd58};

  // Drift grid around the calibration at 27 C and 1.8 V
  real DRIFT_TEMPS [3] = '{0.0, 27.0, 70.0};
  real DRIFT_VDDS  [3] = '{1.5, 1.8, 1.98};
  localparam real DRIFT_LIMIT_PCT = 4.0;

  // Rising osc edges after the release of rst_n at which cal_en is paused.
  // With 16 settling periods and 10 per bit, they fall in the settling wait,
  // the count of bit 4, the wait for a falling edge before the trial of
  // bit 3, the discarded period of bit 2 and the count of bit 1.
  int PAUSE_EDGES [5] = '{8, 30, 36, 47, 64};

  // DEVICE UNDER TEST AND MODEL
  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic [5:0] code_in = '0;
  logic [5:0] trim;
  logic       cal_done;
  logic       model_enable = 1'b0;
  logic       clk_out;
  logic       osc;
  int         osc_mode = RUNNING;

  runrc_osc model (
    .enable  (model_enable),
    .trim    (trim),
    .clk_out (clk_out)
  );

  assign osc = (osc_mode == RUNNING) ? clk_out : (osc_mode == STUCK_HIGH);

  runrc_cal dut (
    .clk_ref  (clk_ref),
    .rst_n    (rst_n),
    .osc      (osc),
    .cal_en   (cal_en),
    .code_in  (code_in),
    .trim     (trim),
    .cal_done (cal_done)
  );

  always #(REF_HALF_NS) clk_ref = ~clk_ref;

  // RESET TEST COPIES
  runrc_reset_check #(.CAL_EN(1'b1), .OSC_MODE(RUNNING))    reset_enabled_running (.clk_ref(clk_ref));
  runrc_reset_check #(.CAL_EN(1'b1), .OSC_MODE(STUCK_LOW))  reset_enabled_low     (.clk_ref(clk_ref));
  runrc_reset_check #(.CAL_EN(1'b1), .OSC_MODE(STUCK_HIGH)) reset_enabled_high    (.clk_ref(clk_ref));
  runrc_reset_check #(.CAL_EN(1'b0), .OSC_MODE(RUNNING))    reset_disabled_running (.clk_ref(clk_ref));
  runrc_reset_check #(.CAL_EN(1'b0), .OSC_MODE(STUCK_LOW))  reset_disabled_low    (.clk_ref(clk_ref));
  runrc_reset_check #(.CAL_EN(1'b0), .OSC_MODE(STUCK_HIGH)) reset_disabled_high   (.clk_ref(clk_ref));

  // BOOKKEEPING
  int    failures = 0;
  int    checks = 0;
  int    gated_edges = 0;
  int    osc_rises = 0;
  int    unknown_outputs = 0;
  int    unknown_samples = 0;
  bit    watching = 1'b0;
  string corner = "";
  real   keep_hz;

  always @(posedge dut.clk_cal) gated_edges++;
  always @(posedge osc) osc_rises++;

  int      clk_out_rises = 0;
  realtime rise_ns = 0.0;
  realtime previous_rise_ns = 0.0;

  always @(posedge clk_out) begin
    if (clk_out === 1'b1) begin
      previous_rise_ns = rise_ns;
      rise_ns          = $realtime;
      clk_out_rises++;
    end
  end

  // The main copy is sampled too, from its first release of rst_n onward.
  always @(clk_ref) begin
    if (watching) begin
      unknown_outputs += unknown_bits(trim, cal_done);
      unknown_samples++;
    end
  end

  task automatic check(input string name, input bit ok);
    checks++;
    if (ok) $display("PASS %s_%s", corner, name);
    else begin
      failures++;
      $display("FAIL %s_%s", corner, name);
    end
  endtask

  task automatic restart(input bit enable, input int mode);
    rst_n    = 1'b0;
    cal_en   = enable;
    osc_mode = mode;
    repeat (4) @(posedge clk_ref);
    #37.0;
    rst_n    = 1'b1;
    watching = 1'b1;
  endtask

  task automatic wait_done(input int limit, output int taken);
    taken = 0;
    while (cal_done !== 1'b1 && taken < limit) begin
      @(posedge clk_ref);
      taken++;
    end
  endtask

  task automatic wait_rises(input int count, input int limit);
    int start;
    int waited;
    start  = osc_rises;
    waited = 0;
    while (osc_rises - start < count && waited < limit) begin
      @(posedge clk_ref);
      waited++;
    end
  endtask

  // One period of clk_out between its next two rising edges, or 0 when
  // they do not come within EDGE_CYCLES.
  task automatic measure_period(output real period_s);
    int start;
    int waited;
    start  = clk_out_rises;
    waited = 0;
    while (clk_out_rises - start < 2 && waited < EDGE_CYCLES) begin
      @(posedge clk_ref);
      waited++;
    end
    period_s = (clk_out_rises - start >= 2) ? (rise_ns - previous_rise_ns) * 1.0e-9 : 0.0;
  endtask

  function automatic bit known(input logic [5:0] code);
    return unknown_bits(code, 1'b0) == 0;
  endfunction

  function automatic bit close_to(input real period_s, input real expected_s);
    return period_s > 0.0 && magnitude(period_s / expected_s - 1.0) < 1.0e-5;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real frequency(input logic [5:0] code);
    return model.frequency_hz(code);
  endfunction

  // The search keeps the lowest frequency at or above keep_hz. A frequency
  // within one count in COUNT_LIMIT of keep_hz can go either way, because
  // the count is taken on a synchronised edge.
  function automatic bit best_code(input logic [5:0] code);
    real slack;
    bit  above;
    bit  next_below;
    slack      = 1.0 / dut.COUNT_LIMIT;
    above      = code == 6'd0 || frequency(code) >= keep_hz * (1.0 - slack);
    next_below = code == 6'd63 || frequency(code + 6'd1) < keep_hz * (1.0 + slack);
    return above && next_below;
  endfunction

  // Reference cycles for a whole search with every trial at the slowest
  // code: the settling wait, then for each bit the wait for a falling edge,
  // the discarded period and the counted ones.
  function automatic int search_cycles;
    real slowest_s;
    slowest_s = 0.0;
    for (int code = 0; code < 64; code++)
      if (model.period_s(code) > slowest_s) slowest_s = model.period_s(code);
    return $rtoi((dut.WAIT_PERIODS + 6 * (dut.COUNT_PERIODS + 3)) * slowest_s
                 / (2.0 * REF_HALF_NS * 1.0e-9)) + 16;
  endfunction

  // Settling wait and each bit's wait end by the watchdog.
  function automatic int stuck_cycles;
    return 7 * dut.WATCHDOG_CYCLES + 16;
  endfunction

  // A search from reset with osc held at one level ends by the watchdog on code 0.
  task automatic dead_oscillator(input int mode, input string level);
    int taken;
    restart(1'b1, mode);
    wait_done(stuck_cycles(), taken);
    check({"stuck_", level, "_done"}, cal_done === 1'b1);
    check({"stuck_", level, "_code_0"}, trim === 6'd0);
    $display("# %s osc held %s: cal_done after %0d cycles, code %0d", corner, level, taken, trim);
  endtask

  // CASES AT ONE CORNER
  task automatic run_corner(input int index, input string path);
    int         limit;
    int         taken;
    int         start;
    int         held;
    logic [5:0] calibrated;
    logic [5:0] frozen;
    bit         upper_ok;
    real        error_pct;
    real        period_s;
    real        reference_hz;
    real        deviation_pct;
    real        worst_pct;
    bit         measured;

    corner = CORNER_NAMES[index];
    model.load(path);
    if (model.corner != corner)
      $fatal(1, "runrc_logic_tb: %s holds corner '%s' where %s was expected", path, model.corner, corner);
    model.temp_c      = CORNER_TEMPS[index];
    model.vdd_v       = CORNER_VDDS[index];
    model.dv_offset_v = 0.0;
    model_enable      = 1'b1;
    limit = search_cycles();
    $display("# %s, %.0f C, %.2f V: %.2f kHz at code 0, %.2f kHz at code 63, search bound %0d cycles",
             corner, model.temp_c, model.vdd_v, frequency(0) / 1.0e3, frequency(63) / 1.0e3, limit);

    // CALIBRATION FROM RESET
    restart(1'b1, RUNNING);
    wait_done(limit, taken);
    calibrated = trim;
    error_pct  = 100.0 * magnitude(frequency(trim) / TARGET_HZ - 1.0);
    check("cal_done", cal_done === 1'b1);
    check("cal_error", known(trim) && error_pct <= ERROR_LIMITS[index]);
    check("cal_best_code", known(trim) && best_code(trim));
    if (known(trim) && cal_done === 1'b1) begin
      $display("# %s calibration: code %0d, %.3f kHz, error %.3f %% (limit %.1f %%), cal_done after %0d cycles",
               corner, trim, frequency(trim) / 1.0e3, error_pct, ERROR_LIMITS[index], taken);
      $display("cal_code_%s = %0d", corner, trim);
      $display("cal_err_pct_%s = %.4f", corner, error_pct);
      $display("cal_cycles_%s = %0d", corner, taken);
    end

    gated_edges = 0;
    held = 1;
    repeat (400) begin
      @(posedge clk_ref);
      if (trim !== calibrated || cal_done !== 1'b1) held = 0;
    end
    check("cal_code_held", held == 1);
    check("cal_clock_stopped", gated_edges == 0);
    measure_period(period_s);
    check("cal_code_at_model", close_to(period_s, model.period_s(calibrated)));

    // RESET AFTER CAL_DONE
    #1250.0;
    rst_n = 1'b0;
    #1.0;
    check("reset_after_done_clears", trim === 6'd0 && cal_done === 1'b0);
    repeat (2) @(posedge clk_ref);
    #90.0;
    rst_n = 1'b1;
    wait_done(limit, taken);
    check("reset_after_done_search", cal_done === 1'b1 && best_code(trim));

    // DEAD OSCILLATOR FROM RESET
    dead_oscillator(STUCK_LOW, "low");
    dead_oscillator(STUCK_HIGH, "high");

    // OSCILLATOR STOPS DURING THE SEARCH
    // It stops once bits 5 to 3 are decided, which keep their values, and
    // the three bits left time out and are dropped. osc is held high at
    // ss_cold and low at the other corners.
    restart(1'b1, RUNNING);
    taken = 0;
    while (dut.bit_mask !== 6'b000100 && taken < limit) begin
      @(posedge clk_ref);
      taken++;
    end
    osc_mode = (index == 1) ? STUCK_HIGH : STUCK_LOW;
    wait_done(4 * dut.WATCHDOG_CYCLES + 16, taken);
    upper_ok = 1'b0;
    for (int code = 0; code < 64; code++)
      if (best_code(code) && code[5:3] == trim[5:3]) upper_ok = 1'b1;
    check("stall_done", cal_done === 1'b1);
    check("stall_code", trim[2:0] === 3'd0 && upper_ok);
    $display("# %s osc stopped with bit 2 under trial: cal_done after %0d more cycles, code %0d",
             corner, taken, trim);

    // CODE_IN WITH CAL_EN LOW
    restart(1'b0, RUNNING);
    repeat (64) @(posedge clk_ref);
    #11.0;
    code_in = CODE_IN_VALUES[index];
    #1.0;
    check("code_in_trim", trim === code_in);
    gated_edges = 0;
    held = 1;
    repeat (800) begin
      @(posedge clk_ref);
      if (trim !== code_in || cal_done !== 1'b0) held = 0;
    end
    check("code_in_no_search", held == 1);
    check("code_in_clock_gated", gated_edges == 0);
    measure_period(period_s);
    check("code_in_at_model", close_to(period_s, model.period_s(code_in)));

    // cal_en raised later starts a whole search
    cal_en = 1'b1;
    wait_done(limit, taken);
    check("late_enable_search", cal_done === 1'b1 && best_code(trim));
    cal_en = 1'b0;
    #1.0;
    check("done_then_code_in", trim === code_in && cal_done === 1'b1);
    code_in = '0;

    // CAL_EN PAUSED DURING THE SEARCH
    // A pause clears the search state, so trim reads 0 when cal_en returns,
    // and the search then takes at least its own count of osc periods.
    foreach (PAUSE_EDGES[pause]) begin
      restart(1'b1, RUNNING);
      wait_rises(PAUSE_EDGES[pause], limit);
      #2100.0;
      cal_en = 1'b0;
      $display("# %s pause after %0d rising edges, state %s, bit mask %b",
               corner, PAUSE_EDGES[pause], dut.state.name(), dut.bit_mask);
      repeat (40) @(posedge clk_ref);
      #3.0;
      cal_en = 1'b1;
      #1.0;
      check($sformatf("pause%0d_cleared", PAUSE_EDGES[pause]), trim === 6'd0 && cal_done === 1'b0);
      start = osc_rises;
      wait_done(limit, taken);
      check($sformatf("pause%0d_done", PAUSE_EDGES[pause]), cal_done === 1'b1);
      check($sformatf("pause%0d_best_code", PAUSE_EDGES[pause]), best_code(trim));
      check($sformatf("pause%0d_restarted", PAUSE_EDGES[pause]),
            osc_rises - start >= dut.WAIT_PERIODS + 6 * (dut.COUNT_PERIODS + 2));
    end

    // RESET DURING THE SEARCH
    restart(1'b1, RUNNING);
    wait_rises(40, limit);
    #1733.0;
    rst_n = 1'b0;
    #1.0;
    check("reset_mid_search_clears", trim === 6'd0 && cal_done === 1'b0);
    repeat (3) @(posedge clk_ref);
    #29.0;
    rst_n = 1'b1;
    wait_done(limit, taken);
    check("reset_mid_search_done", cal_done === 1'b1);
    check("reset_mid_search_best_code", best_code(trim));

    // DRIFT WITH THE CODE FROZEN AT 27 C AND 1.8 V
    model.temp_c = 27.0;
    model.vdd_v  = 1.8;
    restart(1'b1, RUNNING);
    wait_done(search_cycles(), taken);
    frozen = trim;
    check("drift_cal_done", cal_done === 1'b1);
    check("drift_cal_best_code", known(trim) && best_code(trim));
    repeat (200) @(posedge clk_ref);
    measure_period(period_s);
    measured = period_s > 0.0;
    reference_hz = measured ? 1.0 / period_s : 0.0;
    worst_pct    = 0.0;
    gated_edges  = 0;

    // The first period after a change of conditions is left out, because
    // its half in progress was timed under the old ones.
    foreach (DRIFT_TEMPS[temp]) begin
      foreach (DRIFT_VDDS[vdd]) begin
        model.temp_c = DRIFT_TEMPS[temp];
        model.vdd_v  = DRIFT_VDDS[vdd];
        measure_period(period_s);
        measure_period(period_s);
        if (period_s > 0.0 && measured) begin
          deviation_pct = 100.0 * magnitude(1.0 / (period_s * reference_hz) - 1.0);
          if (deviation_pct > worst_pct) worst_pct = deviation_pct;
          $display("# %s code %0d frozen, %.0f C, %.2f V: %.3f kHz, %.3f %% from 27 C and 1.8 V",
                   corner, frozen, model.temp_c, model.vdd_v, 1.0e-3 / period_s, deviation_pct);
        end else begin
          measured = 1'b0;
        end
      end
    end
    check("drift_measured", measured);
    check("drift_code_frozen", known(trim) && trim === frozen && cal_done === 1'b1 && gated_edges == 0);
    check("drift_within_row", measured && worst_pct <= DRIFT_LIMIT_PCT);
    if (measured && known(frozen)) begin
      $display("drift_code_%s = %0d", corner, frozen);
      $display("drift_pct_%s = %.4f", corner, worst_pct);
    end
  endtask

  // SUMMARY
  function automatic bit reset_finished;
    return reset_enabled_running.finished && reset_enabled_low.finished && reset_enabled_high.finished
           && reset_disabled_running.finished && reset_disabled_low.finished && reset_disabled_high.finished;
  endfunction

  task automatic report;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (reset_finished()) begin
      $display("x_samples = %0d", unknown_samples + reset_enabled_running.samples
               + reset_enabled_low.samples + reset_enabled_high.samples + reset_disabled_running.samples
               + reset_disabled_low.samples + reset_disabled_high.samples);
      $display("x_after_reset = %0d", unknown_outputs + reset_enabled_running.unknown
               + reset_enabled_low.unknown + reset_enabled_high.unknown + reset_disabled_running.unknown
               + reset_disabled_low.unknown + reset_disabled_high.unknown);
    end
  endtask

  // SEQUENCE
  string paths [3];
  string path;

  initial begin
    foreach (CORNER_NAMES[index]) begin
      if (!$value$plusargs({"params_", CORNER_NAMES[index], "=%s"}, path))
        $fatal(1, "runrc_logic_tb: no +params_%s", CORNER_NAMES[index]);
      paths[index] = path;
    end
    keep_hz = dut.COUNT_PERIODS / (dut.COUNT_LIMIT * 2.0 * REF_HALF_NS * 1.0e-9);

    foreach (CORNER_NAMES[index]) run_corner(index, paths[index]);

    while (!reset_finished()) @(posedge clk_ref);
    report();
    $finish(0);
  end

  // A hang fails the bench. The unknown count is printed only once every
  // reset copy has finished its window.
  initial begin
    repeat (RUN_CYCLES) @(posedge clk_ref);
    corner = "bench";
    check("timeout", 1'b0);
    report();
    $finish(0);
  end

endmodule
