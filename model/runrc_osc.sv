// Real-number model of the runrc oscillator, with the parameters of one corner from its block benches.
`timescale 1ns / 1ps

module runrc_osc #(
  parameter string PARAMS = ""   // parameter file, or load() later
) (
  input  logic       enable,     // supply and bias up
  input  logic [5:0] trim,
  output logic       clk_out     // chg: high while the ramp charges
);

  // OPERATING POINT AND PART
  // The testbench sets these. A part's threshold error stands for the
  // offsets of both comparators and both followers, referred to the swing.
  real temp_c      = 27.0;
  real vdd_v       = 1.8;
  real dv_offset_v = 0.0;

  // CORNER PARAMETERS
  // The currents scale with their coefficients and C_eff stays fixed, so
  // the coefficients of I_up and I_dn are those of the ramp slopes.
  string corner = "";
  real   ref_temp_c;
  real   ref_vdd_v;
  real   c_eff;                  // F, vc with both comparator inputs, switches and wire
  real   i_up;                   // A, charge source into vc
  real   i_dn;                   // A, discharge source out of vc
  real   t_hi;                   // s, vc above vh until chg falls
  real   t_lo;                   // s, vc below vl until chg rises
  real   j_up;                   // V, jump of vc where the charge starts
  real   j_dn;                   // V, jump of vc down where the discharge starts
  real   dv [0:63];              // V, vh - vl at the follower outputs
  real   dv_tc, dv_vc;           // relative change per K and per V
  real   i_up_tc, i_up_vc;
  real   i_dn_tc, i_dn_vc;
  real   t_hi_tc, t_hi_vc;
  real   t_lo_tc, t_lo_vc;
  bit    loaded = 1'b0;

  function automatic real scaled(input real value, input real tc, input real vc);
    return value * (1.0 + tc * (temp_c - ref_temp_c) + vc * (vdd_v - ref_vdd_v));
  endfunction

  // HALF PERIODS
  // vc overshoots each threshold by its slope times the crossing delay and
  // must come back over that distance at the other slope, so each delay
  // counts once on its own side and once, scaled by the slope ratio, on the
  // other. At each turn the ramp's inner nodes share their charge with vc,
  // which jumps towards the other threshold and shortens the half that
  // starts there.
  function automatic real half_s(input logic [5:0] code, input bit charging);
    real swing, up, down, high, low;
    swing = scaled(dv[code], dv_tc, dv_vc) + dv_offset_v;
    up    = scaled(i_up, i_up_tc, i_up_vc);
    down  = scaled(i_dn, i_dn_tc, i_dn_vc);
    high  = scaled(t_hi, t_hi_tc, t_hi_vc);
    low   = scaled(t_lo, t_lo_tc, t_lo_vc);
    if (charging) return c_eff * (swing - j_up) / up + high + low * down / up;
    return c_eff * (swing - j_dn) / down + low + high * up / down;
  endfunction

  function automatic real charge_s(input logic [5:0] code);
    return half_s(code, 1'b1);
  endfunction

  function automatic real discharge_s(input logic [5:0] code);
    return half_s(code, 1'b0);
  endfunction

  // T = C_eff ((dV - j_up)/I_up + (dV - j_dn)/I_dn) + t_hi (1 + I_up/I_dn)
  //     + t_lo (1 + I_dn/I_up),
  // which is 2 (C_eff dV/I + t_hi + t_lo) for equal currents and no jumps.
  function automatic real period_s(input logic [5:0] code);
    return charge_s(code) + discharge_s(code);
  endfunction

  function automatic real frequency_hz(input logic [5:0] code);
    return 1.0 / period_s(code);
  endfunction

  // PARAMETER FILE
  // One "name value" pair a line, "dv CODE value" for the swing of each
  // code, and "#" comments. A missing, unknown or repeated entry is fatal.
  task automatic load(input string path);
    integer     handle;
    integer     code;
    integer     index;
    real        value;
    string      line;
    string      name;
    string      text;
    bit [18:0]  seen;
    bit [63:0]  dv_seen;

    corner = "";
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "runrc_osc: cannot open %s", path);
    seen    = '0;
    dv_seen = '0;
    while ($fgets(line, handle) > 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "corner %s", text) == 1) begin
        corner = text;
      end else if ($sscanf(line, "dv %d %f", code, value) == 2) begin
        if (code < 0 || code > 63 || dv_seen[code]) $fatal(1, "runrc_osc: bad or repeated dv line in %s: %s", path, line);
        dv[code]      = value;
        dv_seen[code] = 1'b1;
      end else if ($sscanf(line, "%s %f", name, value) == 2) begin
        index = -1;
        if (name == "ref_temp_c") begin ref_temp_c = value; index =  0; end
        else if (name == "ref_vdd_v")  begin ref_vdd_v  = value; index =  1; end
        else if (name == "c_eff")      begin c_eff      = value; index =  2; end
        else if (name == "i_up")       begin i_up       = value; index =  3; end
        else if (name == "i_dn")       begin i_dn       = value; index =  4; end
        else if (name == "t_hi")       begin t_hi       = value; index =  5; end
        else if (name == "t_lo")       begin t_lo       = value; index =  6; end
        else if (name == "dv_tc")      begin dv_tc      = value; index =  7; end
        else if (name == "dv_vc")      begin dv_vc      = value; index =  8; end
        else if (name == "i_up_tc")    begin i_up_tc    = value; index =  9; end
        else if (name == "i_up_vc")    begin i_up_vc    = value; index = 10; end
        else if (name == "i_dn_tc")    begin i_dn_tc    = value; index = 11; end
        else if (name == "i_dn_vc")    begin i_dn_vc    = value; index = 12; end
        else if (name == "t_hi_tc")    begin t_hi_tc    = value; index = 13; end
        else if (name == "t_hi_vc")    begin t_hi_vc    = value; index = 14; end
        else if (name == "t_lo_tc")    begin t_lo_tc    = value; index = 15; end
        else if (name == "t_lo_vc")    begin t_lo_vc    = value; index = 16; end
        else if (name == "j_up")       begin j_up       = value; index = 17; end
        else if (name == "j_dn")       begin j_dn       = value; index = 18; end
        else $fatal(1, "runrc_osc: unknown parameter '%s' in %s", name, path);
        if (seen[index]) $fatal(1, "runrc_osc: %s is given twice in %s", name, path);
        seen[index] = 1'b1;
      end else begin
        $fatal(1, "runrc_osc: unparsed line in %s: %s", path, line);
      end
    end
    $fclose(handle);
    if (seen != '1 || dv_seen != '1)
      $fatal(1, "runrc_osc: %s holds %0d of 19 parameters and %0d of 64 swings", path,
             $countones(seen), $countones(dv_seen));
    if (corner == "") $fatal(1, "runrc_osc: %s names no corner", path);
    if (c_eff <= 0.0 || i_up <= 0.0 || i_dn <= 0.0 || t_hi < 0.0 || t_lo < 0.0)
      $fatal(1, "runrc_osc: %s holds a capacitance or current that is not positive, or a negative delay", path);
    loaded = 1'b1;
  endtask

  initial if (PARAMS != "") load(PARAMS);

  // OSCILLATION
  // Each half takes the code at its start. The logic changes the code just
  // after a falling edge, so a change lands in the discharge half, while vh
  // is not in use, as on the circuit.
  initial begin
    clk_out = 1'b0;
    forever begin
      wait (enable === 1'b1);
      if (!loaded) $fatal(1, "runrc_osc: enabled with no parameters loaded");
      if ($isunknown(trim)) begin
        clk_out = 1'bx;
        wait (!$isunknown(trim));
      end
      clk_out = 1'b1;
      #(charge_s(trim) * 1.0e9);
      clk_out = 1'b0;
      #(discharge_s(trim) * 1.0e9);
    end
  end

endmodule
