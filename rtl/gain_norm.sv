// Loop gain normalization from the calibration results.
// Kp = KP0*(r/R0)*(C0/c)*(N/5) and Ki likewise, so the loop keeps its designed
// bandwidth whatever the TDC step, DCO gain and ratio. A start checks r
// against 0.5 to 2 times R0 and c against the accepted fine gains, substitutes
// the design values and raises cal_fail if either is outside, and then runs
// one shared restoring divider for Kp and Ki in turn (43 cycles in all).
//
// Encodings:
//   r_cal  TDC step / reference period, UQ0.20 (1 LSB = 9.54 fs at 100 MHz)
//   c_cal  divided-clock counts per fine code at N = 5 over 512 cycles, UQ1.15
//   kp     UQ4.16, ki UQ0.20, both saturating at all ones
module gain_norm (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cancel,   // back to idle, for a standby that ends the sequence
  input  logic [3:0]  ratio,
  input  logic [15:0] r_cal,
  input  logic [15:0] c_cal,
  output logic [19:0] kp,
  output logic [19:0] ki,
  output logic        ready,
  output logic        cal_fail
);

  // Design values and gains at N = 5 from whelk_loop_design --sv: 30 ps TDC
  // step, 0.28 MHz per fine code, 2 MHz bandwidth at damping 1.3. The fine
  // gain is counted where the loop locks and accepted from 0.08 to 1.9 MHz a
  // code, which holds the local gains of 0.13 to 1.43 over corners and fine
  // codes, and 0.86 to 1.14 times that under mismatch. At the window's ends
  // Kp and Ki reach 14 and 0.074 times their design values (with r and N at
  // their ends too), well inside their 20 bits.
  localparam logic [15:0] R0 = 16'd3146;
  localparam logic [15:0] C0 = 16'd9395;
  localparam logic [15:0] C_MIN = 16'd2684;
  localparam logic [15:0] C_MAX = 16'd63753;
  localparam logic [19:0] KP0 = 20'd16317;
  localparam logic [19:0] KI0 = 20'd3590;

  localparam int QUOTIENT_BITS = 20;

  typedef enum logic [1:0] {IDLE, SETUP, DIVIDE} state_t;

  state_t      state;
  logic        second;  // 0 while dividing for Kp, 1 for Ki
  logic [4:0]  step;
  logic [3:0]  ratio_used;
  logic [15:0] r_used, c_used;

  // calibration window
  logic r_bad, c_bad;
  assign r_bad = {r_cal, 1'b0} < {1'b0, R0} || r_cal > {R0[14:0], 1'b0};
  assign c_bad = c_cal < C_MIN || c_cal > C_MAX;

  // operands, rounded to nearest by adding half the divisor
  localparam logic [31:0] KP_C0 = 32'(KP0) * 32'(C0);
  localparam logic [31:0] KI_C0 = 32'(KI0) * 32'(C0);
  localparam logic [15:0] R0_X5 = 16'(R0 * 5);

  logic [19:0] ratio_r;
  logic [51:0] numerator, rounded;
  logic [31:0] denominator;
  assign ratio_r = 20'(ratio_used) * 20'(r_used);
  assign numerator = second ? 52'(KI_C0) * 52'(ratio_r) : 52'(KP_C0) * 52'(ratio_r);
  assign denominator = 32'(R0_X5) * 32'(c_used);
  assign rounded = numerator + 52'(denominator >> 1);

  logic [31:0] divisor, remainder;
  logic [QUOTIENT_BITS-1:0] low_bits;
  logic [QUOTIENT_BITS-2:0] quotient;
  logic        overflow;
  logic [32:0] trial;

  assign trial = {remainder, low_bits[QUOTIENT_BITS-1]} - {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      second     <= 1'b0;
      step       <= '0;
      ratio_used <= '0;
      r_used     <= '0;
      c_used     <= '0;
      divisor    <= '0;
      remainder  <= '0;
      low_bits   <= '0;
      quotient   <= '0;
      overflow   <= 1'b0;
      kp         <= '0;
      ki         <= '0;
      ready      <= 1'b0;
      cal_fail   <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            ratio_used <= ratio;
            r_used     <= (r_bad || c_bad) ? R0 : r_cal;
            c_used     <= (r_bad || c_bad) ? C0 : c_cal;
            cal_fail   <= r_bad || c_bad;
            ready      <= 1'b0;
            second     <= 1'b0;
            state      <= SETUP;
          end

        // The top of the numerator must be below the divisor, or the
        // quotient needs more than 20 bits and saturates.
        SETUP: begin
          divisor   <= denominator;
          remainder <= rounded[51:20];
          low_bits  <= rounded[19:0];
          overflow  <= rounded[51:20] >= denominator;
          quotient  <= '0;
          step      <= '0;
          state     <= DIVIDE;
        end

        DIVIDE: begin
          if (!trial[32]) begin
            remainder <= trial[31:0];
            quotient  <= {quotient[QUOTIENT_BITS-3:0], 1'b1};
          end else begin
            remainder <= {remainder[30:0], low_bits[QUOTIENT_BITS-1]};
            quotient  <= {quotient[QUOTIENT_BITS-3:0], 1'b0};
          end
          low_bits <= {low_bits[QUOTIENT_BITS-2:0], 1'b0};
          step     <= step + 1'b1;

          if (step == 5'(QUOTIENT_BITS - 1)) begin
            if (!second) begin
              kp     <= overflow ? '1 : {quotient, !trial[32]};
              second <= 1'b1;
              state  <= SETUP;
            end else begin
              ki    <= overflow ? '1 : {quotient, !trial[32]};
              ready <= 1'b1;
              state <= IDLE;
            end
          end
        end

        default: state <= IDLE;
      endcase

      if (cancel) begin
        state <= IDLE;
        ready <= 1'b0;
      end
    end

endmodule
