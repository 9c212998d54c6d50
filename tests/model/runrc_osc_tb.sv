// Known-answer testbench of the runrc real-number model on an ideal core.
`timescale 1ns / 1ps

module runrc_osc_tb;

  logic       enable = 1'b0;
  logic [5:0] trim = 6'd32;
  logic       clk_out;
  string      params;

  runrc_osc model (
    .enable  (enable),
    .trim    (trim),
    .clk_out (clk_out)
  );

  integer failures = 0;

  task automatic check(input string name, input real measured_us, input real expected_us);
    real error;
    error = (measured_us - expected_us) / expected_us;
    if (error < 0.0) error = -error;
    if (error < 1.0e-5) $display("PASS %s", name);
    else begin
      failures = failures + 1;
      $display("FAIL %s", name);
    end
    $display("# %s measured %.6f us, expected %.6f us", name, measured_us, expected_us);
  endtask

  // One whole period after the first, from rising edge to rising edge.
  task automatic measure(input string name, input real high_us, input real low_us);
    realtime rise, fall, next;
    @(posedge clk_out);
    @(posedge clk_out);
    rise = $realtime;
    @(negedge clk_out);
    fall = $realtime;
    @(posedge clk_out);
    next = $realtime;
    check({name, "_high"}, (fall - rise) / 1000.0, high_us);
    check({name, "_low"}, (next - fall) / 1000.0, low_us);
    check({name, "_period"}, (next - rise) / 1000.0, high_us + low_us);
  endtask

  // EXPECTED HALF PERIODS
  // From tests/cases/model_ideal.txt: C = 2 pF, I_up = 100 nA, I_dn = 125 nA,
  // t_hi = 0.4 us, t_lo = 0.6 us, no jumps, dV = 0.2 V + 2 mV per code, and
  // coefficients of +0.1 %/K on dV and +1 %/V on I_up. Worked by hand:
  // code 32 at 27 C and 1.8 V has dV = 0.264 V, so the charge half is
  // 5.28 + 0.4 + 0.6 x 1.25 = 6.43 us and the discharge half
  // 4.224 + 0.6 + 0.4 x 0.8 = 5.144 us.
  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "runrc_osc_tb: no +params");
    model.load(params);
    #1000;
    enable = 1'b1;

    measure("code32", 6.43, 5.144);

    trim = 6'd0;
    @(posedge clk_out);
    measure("code0", 5.15, 4.12);

    // dV 5 % up at 77 C
    trim = 6'd32;
    model.temp_c = 77.0;
    @(posedge clk_out);
    measure("code32_77c", 5.544 + 0.4 + 0.75, 4.4352 + 0.6 + 0.32);

    // I_up 0.1 % up at 1.9 V
    model.temp_c = 27.0;
    model.vdd_v = 1.9;
    @(posedge clk_out);
    measure("code32_1p9v", 0.528 / 0.1001 + 0.4 + 0.75 / 1.001, 4.224 + 0.6 + 0.32 * 1.001);

    // a part whose thresholds lie 10 mV wider
    model.vdd_v = 1.8;
    model.dv_offset_v = 0.010;
    @(posedge clk_out);
    measure("code32_offset", 5.48 + 0.4 + 0.75, 4.384 + 0.6 + 0.32);

    // the same part with vc jumping 10 mV at the start of the charge and
    // 20 mV at the start of the discharge
    model.j_up = 0.010;
    model.j_dn = 0.020;
    @(posedge clk_out);
    measure("code32_jumps", 5.28 + 0.4 + 0.75, 4.064 + 0.6 + 0.32);
    model.j_up = 0.0;
    model.j_dn = 0.0;

    // stopped and restarted
    enable = 1'b0;
    #50000;
    check("stopped_low", clk_out === 1'b0 ? 1.0 : 2.0, 1.0);
    enable = 1'b1;
    measure("restarted", 5.48 + 0.4 + 0.75, 4.384 + 0.6 + 0.32);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
