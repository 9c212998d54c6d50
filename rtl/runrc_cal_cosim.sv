// Co-simulation view of runrc_cal for ngspice's d_cosim, one vector each way.
`timescale 1ns / 1ps

module runrc_cal_cosim (
  input  logic [9:0] inputs,   // clk_ref rst_n osc cal_en code_in[5:0]
  output logic [6:0] outputs   // cal_done trim[5:0]
);

  runrc_cal calibration (
    .clk_ref  (inputs[9]),
    .rst_n    (inputs[8]),
    .osc      (inputs[7]),
    .cal_en   (inputs[6]),
    .code_in  (inputs[5:0]),
    .trim     (outputs[5:0]),
    .cal_done (outputs[6])
  );

endmodule
