// Frequency of the runrc real-number model at one code, temperature and supply.
`timescale 1ns / 1ps

module runrc_osc_run;

  logic       enable = 1'b0;
  logic [5:0] trim;
  logic       clk_out;
  string      params;
  integer     code;
  real        temp_c;
  real        vdd_v;
  realtime    first;
  realtime    last;

  runrc_osc model (
    .enable  (enable),
    .trim    (trim),
    .clk_out (clk_out)
  );

  // Eight whole periods after two.
  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "runrc_osc_run: no +params");
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 63) $fatal(1, "runrc_osc_run: no +code from 0 to 63");
    model.load(params);
    if ($value$plusargs("temp=%f", temp_c)) model.temp_c = temp_c;
    if ($value$plusargs("vdd=%f", vdd_v)) model.vdd_v = vdd_v;
    trim = code[5:0];
    #100;
    enable = 1'b1;
    repeat (3) @(posedge clk_out);
    first = $realtime;
    repeat (8) @(posedge clk_out);
    last = $realtime;
    $display("f_model_khz = %.6f", 8.0e6 / (last - first));
    $finish;
  end

endmodule
