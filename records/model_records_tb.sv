// Long records of the runrc real-number model under its calibration logic.
`timescale 1ns / 1ps

module runrc_model_records_tb;

  localparam real    REF_HALF_NS     = 125.0;    // 4 MHz reference
  localparam integer CAL_LIMIT       = 20000;    // reference cycles for one calibration
  localparam integer STOPPED_LIMIT   = 4000;     // reference cycles without an osc edge
  localparam integer MEASURE_PERIODS = 8;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic       cal_en = 1'b0;
  logic [5:0] code_in = '0;
  logic [5:0] trim;
  logic       cal_done;
  logic       clk_out;

  runrc_osc model (
    .enable  (enable),
    .trim    (trim),
    .clk_out (clk_out)
  );

  runrc_cal dut (
    .clk_ref  (clk_ref),
    .rst_n    (rst_n),
    .osc      (clk_out),
    .cal_en   (cal_en),
    .code_in  (code_in),
    .trim     (trim),
    .cal_done (cal_done)
  );

  always #(REF_HALF_NS) clk_ref = ~clk_ref;

  // STOPPED OSCILLATOR
  // Every wait below is on an osc edge, so a model that stops would hang the
  // run. The count ends it with a failure line and no end line instead.
  integer quiet_cycles = 0;

  always @(posedge clk_ref) begin
    quiet_cycles = quiet_cycles + 1;
    if (enable && quiet_cycles > STOPPED_LIMIT) begin
      $display("failure oscillator stopped for %0d reference cycles at %.3f us", STOPPED_LIMIT, $realtime / 1000.0);
      $finish;
    end
  end

  always @(clk_out) quiet_cycles = 0;

  // FROZEN-CODE WATCH
  logic       watching = 1'b0;
  logic [5:0] frozen_code;
  integer     done_drops = 0;
  integer     code_changes = 0;
  integer     gated_edges = 0;

  always @(negedge cal_done) if (watching) done_drops = done_drops + 1;
  always @(trim) if (watching && trim !== frozen_code) code_changes = code_changes + 1;
  always @(posedge dut.clk_cal) if (watching) gated_edges = gated_edges + 1;

  task automatic start_watch();
    frozen_code  = trim;
    done_drops   = 0;
    code_changes = 0;
    gated_edges  = 0;
    watching     = 1'b1;
  endtask

  task automatic end_watch();
    watching = 1'b0;
    $display("logic cal_done=%0d done_drops=%0d code_changes=%0d gated_edges=%0d",
             cal_done, done_drops, code_changes, gated_edges);
  endtask

  // MEASUREMENT
  // Two periods are let go after a change, then MEASURE_PERIODS are timed
  // from rising edge to rising edge.
  task automatic measure(output real f_khz);
    realtime first;
    repeat (2) @(posedge clk_out);
    first = $realtime;
    repeat (MEASURE_PERIODS) @(posedge clk_out);
    f_khz = MEASURE_PERIODS * 1.0e6 / ($realtime - first);
  endtask

  // The model takes the discharge half's figures at the falling edge, before
  // this task wakes there, so a change made here applies whole from the next
  // rising edge. A half period at or below zero would hold simulated time
  // still, so the run ends there with a failure line.
  task automatic set_point(input real temp_c, input real vdd_v);
    @(negedge clk_out);
    model.temp_c = temp_c;
    model.vdd_v  = vdd_v;
    if (model.charge_s(trim) <= 0.0 || model.discharge_s(trim) <= 0.0) begin
      $display("failure half period not positive at code %0d, %.2f C, %.2f V", trim, temp_c, vdd_v);
      $finish;
    end
  endtask

  // CALIBRATION
  task automatic calibrate(output logic done, output integer cycles);
    rst_n  = 1'b0;
    cal_en = 1'b1;
    repeat (4) @(posedge clk_ref);
    rst_n  = 1'b1;
    cycles = 0;
    while (!cal_done && cycles < CAL_LIMIT) begin
      @(posedge clk_ref);
      cycles = cycles + 1;
    end
    done = cal_done;
  endtask

  task automatic calibrate_at(input real temp_c, input real vdd_v, output logic done);
    integer cycles;
    real    f_khz;
    model.temp_c = temp_c;
    model.vdd_v  = vdd_v;
    calibrate(done, cycles);
    if (!done) begin
      $display("failure no cal_done after %0d reference cycles", CAL_LIMIT);
      return;
    end
    measure(f_khz);
    $display("calibration temp_c=%.1f vdd_v=%.2f code=%0d f_khz=%.6f done_us=%.3f",
             temp_c, vdd_v, trim, f_khz, cycles * 2.0 * REF_HALF_NS / 1000.0);
  endtask

  // TEMPERATURE RECORD
  // The code found at 27 C and the calibration supply is frozen, then every
  // temperature is run at each of the three supplies.
  task automatic temperature_record(input real vdd_cal);
    real  temps [$] = '{0.0, 5.0, 10.0, 15.0, 20.0, 25.0, 27.0, 30.0, 35.0, 40.0, 45.0, 50.0, 55.0, 60.0, 65.0, 70.0};
    real  supplies [$] = '{1.5, 1.8, 1.98};
    real  f_khz;
    logic done;
    calibrate_at(27.0, vdd_cal, done);
    if (!done) return;
    start_watch();
    foreach (supplies[s]) begin
      foreach (temps[t]) begin
        set_point(temps[t], supplies[s]);
        measure(f_khz);
        $display("point temp_c=%.1f vdd_v=%.2f f_khz=%.6f", temps[t], supplies[s], f_khz);
      end
    end
    end_watch();
  endtask

  // DRIFT RECORD
  // The periods fall in 24 equal shares. Temperature runs from 27 to 0 C in
  // two shares, holds three, rises to 70 C in seven, holds three, falls to
  // 0 C in seven and returns to 27 C in two. The supply steps at every share
  // through 1.8, 1.5 and 1.98 V, so each hold meets all three supplies.
  function automatic integer drift_share(input integer index, input integer total);
    return (24 * index) / total;
  endfunction

  function automatic real drift_temp(input integer index, input integer total);
    real share;
    share = 24.0 * index / total;
    if (share < 2.0)       return 27.0 - 13.5 * share;
    else if (share < 5.0)  return 0.0;
    else if (share < 12.0) return 10.0 * (share - 5.0);
    else if (share < 15.0) return 70.0;
    else if (share < 22.0) return 70.0 - 10.0 * (share - 15.0);
    else                   return 13.5 * (share - 22.0);
  endfunction

  function automatic real drift_vdd(input integer index, input integer total);
    case (drift_share(index, total) % 3)
      0:       return 1.8;
      1:       return 1.5;
      default: return 1.98;
    endcase
  endfunction

  task automatic drift_record(input real vdd_cal, input integer total);
    real     f_khz;
    real     temp_now;
    real     vdd_now;
    realtime last;
    logic    done;
    calibrate_at(27.0, vdd_cal, done);
    if (!done) return;
    set_point(27.0, 1.8);
    measure(f_khz);
    $display("reference temp_c=27.0 vdd_v=1.80 f_khz=%.6f", f_khz);
    start_watch();
    set_point(drift_temp(0, total), drift_vdd(0, total));
    @(posedge clk_out);
    last = $realtime;
    for (int index = 0; index < total; index++) begin
      temp_now = model.temp_c;
      vdd_now  = model.vdd_v;
      set_point(drift_temp(index + 1, total), drift_vdd(index + 1, total));
      @(posedge clk_out);
      $display("period index=%0d temp_c=%.4f vdd_v=%.2f period_ns=%.4f", index, temp_now, vdd_now, $realtime - last);
      last = $realtime;
    end
    end_watch();
  endtask

  // MISMATCH RECORD
  // A part's threshold error is sigma_dv times a unit normal draw. The
  // period is linear in that error, so a 1 mV step gives dT/dV exactly, and
  // sigma_dv is the error whose spread gives the measured sigma/mean of the
  // period at code 2.
  task automatic mismatch_record(input real sigma_pct, input integer parts, input integer seed_start);
    real    period_2;
    real    slope;
    real    sigma_dv;
    real    z;
    real    f_low;
    real    f_high;
    real    f_cal;
    integer seed;
    integer part_seed;
    integer cycles;
    logic   done;
    logic   positive;

    model.temp_c      = model.ref_temp_c;
    model.vdd_v       = model.ref_vdd_v;
    model.dv_offset_v = 0.0;
    period_2          = model.period_s(6'd2);
    model.dv_offset_v = 1.0e-3;
    slope             = (model.period_s(6'd2) - period_2) / 1.0e-3;
    model.dv_offset_v = 0.0;
    sigma_dv          = sigma_pct / 100.0 * period_2 / slope;
    $display("mapping temp_c=%.1f vdd_v=%.2f sigma_pct=%.4f period_code2_us=%.6f slope_us_per_mv=%.6f sigma_dv_mv=%.6f code61_pct=%.4f",
             model.temp_c, model.vdd_v, sigma_pct, period_2 * 1.0e6, slope * 1.0e3, sigma_dv * 1.0e3,
             100.0 * sigma_dv * slope / model.period_s(6'd61));

    seed = seed_start;
    for (int index = 1; index <= parts; index++) begin
      part_seed = seed;
      z = $dist_normal(seed, 0, 1000000) / 1.0e6;
      model.dv_offset_v = z * sigma_dv;

      // A swing at or below zero would stop the model, so the part is failed
      // without a run.
      positive = 1'b1;
      for (int code = 0; code < 64; code++)
        if (model.charge_s(code[5:0]) <= 0.0 || model.discharge_s(code[5:0]) <= 0.0) positive = 1'b0;
      if (!positive) begin
        $display("part index=%0d seed=%0d z=%.6f dv_mv=%.6f failure=swing_not_positive",
                 index, part_seed, z, z * sigma_dv * 1.0e3);
        continue;
      end

      // Untrimmed codes through code_in, then a search from reset
      rst_n   = 1'b0;
      cal_en  = 1'b0;
      code_in = 6'd2;
      repeat (4) @(posedge clk_ref);
      rst_n = 1'b1;
      measure(f_low);
      code_in = 6'd61;
      measure(f_high);
      code_in = 6'd0;

      calibrate(done, cycles);
      if (!done) begin
        $display("part index=%0d seed=%0d z=%.6f dv_mv=%.6f f_code2_khz=%.6f f_code61_khz=%.6f failure=no_cal_done",
                 index, part_seed, z, z * sigma_dv * 1.0e3, f_low, f_high);
        continue;
      end
      measure(f_cal);
      $display("part index=%0d seed=%0d z=%.6f dv_mv=%.6f f_code2_khz=%.6f f_code61_khz=%.6f code=%0d f_cal_khz=%.6f",
               index, part_seed, z, z * sigma_dv * 1.0e3, f_low, f_high, trim, f_cal);
    end
  endtask

  // MAIN
  // Icarus 13 mishandles a case statement on a string, so the record is
  // chosen by comparisons.
  string  params;
  string  record;
  real    vdd_cal;
  real    sigma_pct;
  integer periods;
  integer parts;
  integer seed_start;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "model_records_tb: no +params");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "model_records_tb: no +record");
    model.load(params);
    if (!$value$plusargs("vdd_cal=%f", vdd_cal)) vdd_cal = model.ref_vdd_v;
    $display("corner name=%s ref_temp_c=%.1f ref_vdd_v=%.2f", model.corner, model.ref_temp_c, model.ref_vdd_v);
    #100;
    enable = 1'b1;

    if (record == "temperature") begin
      temperature_record(vdd_cal);
    end else if (record == "drift") begin
      if (!$value$plusargs("periods=%d", periods) || periods < 1) $fatal(1, "model_records_tb: no +periods");
      drift_record(vdd_cal, periods);
    end else if (record == "mismatch") begin
      if (!$value$plusargs("sigma_pct=%f", sigma_pct) || sigma_pct <= 0.0) $fatal(1, "model_records_tb: no +sigma_pct");
      if (!$value$plusargs("parts=%d", parts) || parts < 1) $fatal(1, "model_records_tb: no +parts");
      if (!$value$plusargs("seed=%d", seed_start)) $fatal(1, "model_records_tb: no +seed");
      mismatch_record(sigma_pct, parts, seed_start);
    end else begin
      $fatal(1, "model_records_tb: unknown record '%s'", record);
    end

    $display("end");
    $finish;
  end

endmodule
