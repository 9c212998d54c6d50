// Directed Icarus testbench of runrc_cal around a behavioural oscillator.
`timescale 1ns / 1ps

module runrc_cal_tb;

  localparam real REF_HALF_NS = 125.0;       // 4 MHz reference

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       osc = 1'b0;
  logic       cal_en = 1'b0;
  logic [5:0] code_in = '0;
  logic [5:0] trim;
  logic       cal_done;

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

  // OSCILLATOR
  // Frequency falls by a fixed step per code, as the ladder's taps are laid out.
  // mode 0 runs, 1 holds osc low, 2 holds it high.
  real    scale = 1.0;
  integer mode = 0;
  integer rising_edges = 0;

  function automatic real half_period_ns(input logic [5:0] code);
    half_period_ns = 0.5e9 / (scale * (145.0e3 - 1.25e3 * code));
  endfunction

  initial begin
    forever begin
      if (mode == 0) begin
        #(half_period_ns(trim));
        osc = ~osc;
        if (osc) rising_edges = rising_edges + 1;
      end else begin
        osc = (mode == 2);
        #1000;
      end
    end
  end

  // BOOKKEEPING
  integer failures = 0;
  integer checks = 0;
  integer gated_edges = 0;

  always @(posedge dut.clk_cal) if (cal_done) gated_edges = gated_edges + 1;

  task automatic check(input string name, input logic ok);
    checks = checks + 1;
    if (ok) $display("PASS %s", name);
    else begin
      failures = failures + 1;
      $display("FAIL %s", name);
    end
  endtask

  task automatic restart(input real new_scale, input integer new_mode, input logic enable);
    rst_n  = 1'b0;
    scale  = new_scale;
    mode   = new_mode;
    cal_en = enable;
    #1000;
    rst_n = 1'b1;
  endtask

  task automatic wait_done(input real limit_us, output logic done);
    real start;
    start = $realtime;
    while (!cal_done && ($realtime - start) < limit_us * 1000.0) #1000;
    done = cal_done;
  endtask

  function automatic real frequency(input logic [5:0] code);
    frequency = scale * (145.0e3 - 1.25e3 * code);
  endfunction

  // The search ends on the lowest frequency at or above 99.4 kHz, give or
  // take one count in 322.
  function automatic logic best_code(input logic [5:0] code);
    best_code = frequency(code) >= 99.38e3 * (1.0 - 0.0032)
                && (code == 6'd63 || frequency(code + 6'd1) < 99.38e3 * (1.0 + 0.0032));
  endfunction

  // CASES
  logic done;
  logic known;
  integer edges_at_enable;

  initial begin
    // reset: no unknown output
    restart(1.0, 0, 1'b1);
    #10;
    // Icarus 13 reports $isunknown of this concatenation as 1 with every bit known.
    known = (^{trim, cal_done} !== 1'bx);
    check("reset_outputs_known", known);

    // typical law, code 36 at 100 kHz
    wait_done(2000.0, done);
    check("typical_done", done);
    check("typical_code_36", trim == 6'd36);
    gated_edges = 0;
    #50000;
    check("typical_clock_stopped", gated_edges == 0);

    // slow and fast laws
    restart(0.78, 0, 1'b1);
    wait_done(2500.0, done);
    check("slow_done", done);
    check("slow_code_best", best_code(trim));
    restart(1.27, 0, 1'b1);
    wait_done(2000.0, done);
    check("fast_done", done);
    check("fast_code_best", best_code(trim));

    // dead oscillator, both levels
    restart(1.0, 1, 1'b1);
    wait_done(2000.0, done);
    check("stuck_low_done", done);
    check("stuck_low_code_0", trim == 6'd0);
    restart(1.0, 2, 1'b1);
    wait_done(2000.0, done);
    check("stuck_high_done", done);
    check("stuck_high_code_0", trim == 6'd0);

    // cal_en low at reset, code_in written afterwards
    restart(1.0, 0, 1'b0);
    #20000;
    code_in = 6'd45;
    #1000;
    check("code_in_followed", trim == 6'd45);
    gated_edges = 0;
    #100000;
    check("code_in_no_search", !cal_done);
    check("code_in_clock_gated", dut.clk_cal === 1'b0 && dut.state == dut.IDLE);

    // cal_en raised later starts a whole search
    cal_en = 1'b1;
    wait_done(2000.0, done);
    check("late_enable_code_36", done && trim == 6'd36);
    cal_en = 1'b0;
    #1000;
    check("done_then_code_in", trim == 6'd45 && cal_done);

    // pause of cal_en during the count of code 40
    restart(1.0, 0, 1'b1);
    wait (trim == 6'd40 && dut.state == dut.COUNT);
    @(posedge osc);
    #2000;
    cal_en = 1'b0;
    @(posedge osc);
    #(2.0 * half_period_ns(trim) - 2000.0);
    edges_at_enable = rising_edges;
    cal_en = 1'b1;
    wait_done(2000.0, done);
    check("pause_done", done);
    check("pause_code_36", trim == 6'd36);
    check("pause_restarted", rising_edges - edges_at_enable >= 76);

    // reset during a search
    restart(1.0, 0, 1'b1);
    #300000;
    rst_n = 1'b0;
    #10;
    check("reset_clears_done", !cal_done && trim == 6'd0);
    rst_n = 1'b1;
    wait_done(2000.0, done);
    check("reset_then_code_36", done && trim == 6'd36);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20e6;
    $display("FAIL timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
