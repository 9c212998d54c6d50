// Start-up SAR calibration of the runrc trim code against the reference clock.
module runrc_cal #(
  parameter int unsigned WAIT_PERIODS    = 16,   // settling periods before the first trial
  parameter int unsigned COUNT_PERIODS   = 8,    // counted periods per bit
  parameter int unsigned COUNT_LIMIT     = 322,  // keep a bit at this count or less
  parameter int unsigned WATCHDOG_CYCLES = 512   // reference cycles without an osc edge
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       osc,
  input  logic       cal_en,
  input  logic [5:0] code_in,
  output logic [5:0] trim,
  output logic       cal_done
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    ARM,
    DISCARD,
    COUNT,
    DONE
  } state_t;

  localparam int unsigned FLUSH_CYCLES = 3;  // osc synchroniser and edge flop

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // CAL_EN SYNCHRONISER
  logic [1:0] enable_sync;
  logic       enabled;

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) enable_sync <= '0;
    else          enable_sync <= {enable_sync[0], cal_en};
  end

  assign enabled = enable_sync[1];

  // CLOCK GATE
  // The clock also runs while a search is left half done, so that the state
  // machine can return to IDLE after cal_en falls.
  state_t state;
  logic   clock_enable;
  logic   clk_cal;

  assign clock_enable = !cal_done && (enabled || state != IDLE);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk_ref),
    .GATE (clock_enable),
    .GCLK (clk_cal)
  );

  // OSC SYNCHRONISER AND EDGES
  logic [1:0] osc_sync;
  logic       osc_last;
  logic       osc_rise;
  logic       osc_fall;

  always_ff @(posedge clk_cal or negedge reset_n) begin
    if (!reset_n) begin
      osc_sync <= '0;
      osc_last <= 1'b0;
    end else begin
      osc_sync <= {osc_sync[0], osc};
      osc_last <= osc_sync[1];
    end
  end

  assign osc_rise = osc_sync[1] && !osc_last;
  assign osc_fall = !osc_sync[1] && osc_last;

  // SEARCH
  logic [5:0] code;
  logic [5:0] bit_mask;                      // one-hot, bit under trial
  logic [4:0] periods;
  logic [8:0] cycles;                        // reference cycles since the first counted edge, less one
  logic [9:0] watchdog;                      // reference cycles since the last osc edge
  logic       timed_out;
  logic       decide;
  logic       keep;

  assign timed_out = (watchdog == WATCHDOG_CYCLES[9:0] - 10'd1);

  // A bit whose state ends by the watchdog counts as too slow and is dropped.
  always_comb begin
    decide = 1'b0;
    keep   = 1'b0;
    case (state)
      ARM:     decide = timed_out && !osc_fall;
      DISCARD: decide = timed_out && !osc_rise;
      COUNT: begin
        decide = timed_out || (osc_rise && periods == COUNT_PERIODS[4:0] - 5'd1);
        keep   = osc_rise && cycles < COUNT_LIMIT[8:0];
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk_cal or negedge reset_n) begin
    if (!reset_n) begin
      state    <= IDLE;
      code     <= '0;
      bit_mask <= 6'b100000;
      periods  <= '0;
      cycles   <= '0;
      watchdog <= '0;
      cal_done <= 1'b0;
    end else if (!enabled && state != DONE) begin
      state    <= IDLE;
      code     <= '0;
      bit_mask <= 6'b100000;
      periods  <= '0;
      cycles   <= '0;
      watchdog <= '0;
    end else begin
      if (osc_rise || osc_fall) watchdog <= '0;
      else if (!timed_out)      watchdog <= watchdog + 10'd1;

      if (cycles != 9'h1ff) cycles <= cycles + 9'd1;

      case (state)
        IDLE: begin
          periods <= periods + 5'd1;
          if (periods == FLUSH_CYCLES[4:0] - 5'd1) begin
            state    <= SETTLE;
            periods  <= '0;
            watchdog <= '0;
          end
        end

        SETTLE: begin
          if (osc_rise) periods <= periods + 5'd1;
          if ((osc_rise && periods == WAIT_PERIODS[4:0] - 5'd1) || timed_out) begin
            state    <= ARM;
            periods  <= '0;
            watchdog <= '0;
          end
        end

        // The trial bit changes just after a falling edge, in the discharge
        // half, while vh is not in use.
        ARM: begin
          if (osc_fall) begin
            code  <= code | bit_mask;
            state <= DISCARD;
          end
        end

        // The first rising edge ends the half period of the change and the
        // second ends the discarded period.
        DISCARD: begin
          if (osc_rise) periods <= periods + 5'd1;
          if (osc_rise && periods == 5'd1) begin
            state   <= COUNT;
            periods <= '0;
            cycles  <= '0;
          end
        end

        COUNT: begin
          if (osc_rise) periods <= periods + 5'd1;
        end

        DONE: ;

        default: state <= IDLE;
      endcase

      if (decide) begin
        if (!keep) code <= code & ~bit_mask;
        bit_mask <= bit_mask >> 1;
        periods  <= '0;
        watchdog <= '0;
        if (bit_mask[0]) begin
          state    <= DONE;
          cal_done <= 1'b1;
        end else begin
          state <= ARM;
        end
      end
    end
  end

  // TRIM MUX
  assign trim = cal_en ? code : code_in;

endmodule
