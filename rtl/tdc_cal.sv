// TDC step calibration by code density, and the coarse band spacing.
// The DCO runs two bands away from the searched one, so the divided edge slips
// through its own period again and again. The share of words inside the TDC
// range (k < 16, a window of 32 steps) is 32 * step / Tdiv, since the words
// sample the divided clock's phase. Counting the divided edges D over the same
// span turns this into r = step / Tref = hits / (32 * D), counted from one
// entry into the range to another so that only whole wraps count. The divided
// edges of a fixed window at the same codes give the frequency two bands away,
// and with the gain calibration's counts, the band spacing in fine codes.
module tdc_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cancel,   // back to idle, for a standby that ends the sequence
  input  logic        ready,        // the offset band has settled
  input  logic        offset_down,  // DCO two bands below the searched band
  input  logic [3:0]  ratio,
  input  logic [4:0]  count,        // captured k of the TDC word
  input  logic [11:0] edges,
  input  logic [11:0] count_low,    // gain calibration, N = 5, 512 cycles
  input  logic [11:0] count_high,
  output logic [7:0]  fine,
  output logic [15:0] r_cal,
  output logic [10:0] hits,
  output logic [10:0] samples,
  output logic [8:0]  spacing,
  output logic        done
);

  // At least sixteen cycles, and until ready, let the DCO settle after the
  // two-band jump. The run ends
  // at the first entry into the range after 1000 samples, which at a 5 to 15%
  // offset is up to 20 cycles later. An entry must come within 256 cycles and
  // the run stops at 2040 samples in any case. A TDC that never reads in range
  // gives r = 0, which fails the normalization's window. The edge window of
  // 1024 cycles at ratio N puts the frequency in gain-calibration counts at
  // exactly m*N/10.
  localparam logic [4:0]  SETTLE       = 5'd16;
  localparam logic [10:0] MIN_SAMPLES  = 11'd1000;
  localparam logic [10:0] MAX_SAMPLES  = 11'd2040;
  localparam logic [8:0]  ENTRY_LIMIT  = 9'd256;
  localparam logic [10:0] EDGE_WINDOW  = 11'd1024;

  // Three LFSR bits on the fine code (123 to 130, mean 126.5) make the slip
  // wander a little from cycle to cycle, so an offset that divides the
  // divided period does not sample the same few phases for the whole run.
  // More bits, or a slow ramp of the code, leave the sampled phases less
  // even and gave larger errors.
  localparam logic [7:0]  FINE_START   = 8'd123;

  typedef enum logic [2:0] {IDLE, SETTLING, WAITING, COUNTING, CLOSING, DIVIDE_R, DIVIDE_SPACING} state_t;

  state_t      state;
  logic [4:0]  settle_left;
  logic [8:0]  waited;
  logic [10:0] edge_cycles;
  logic [11:0] edge_snapshot, edge_count, span_snapshot, divided;
  logic        edge_done, was_in_range;
  logic        in_range, entry;

  assign in_range = count < 5'd16;
  assign entry = in_range && !was_in_range;

  // fine LFSR, x^7 + x^6 + 1
  logic [6:0] lfsr;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      lfsr <= 7'h5A;
    else
      lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};

  // r = round(hits * 32768 / D)
  logic        divide_start, divide_done;
  logic [25:0] numerator, quotient;
  logic [16:0] denominator;

  // spacing = (255 * (m*N - 10*n0) - 1265 * D) / (20 * D) with the offset up,
  // with D = n255 - n0 and the top negated when the offset is down
  logic signed [17:0] moved;
  logic signed [12:0] spread;
  logic signed [27:0] spacing_top;
  logic [25:0]        spacing_magnitude;
  logic [16:0]        spacing_bottom;

  assign moved = offset_down
               ? $signed({1'b0, 17'(count_low) * 17'd10}) - $signed({1'b0, 17'(edge_count) * 17'(ratio)})
               : $signed({1'b0, 17'(edge_count) * 17'(ratio)}) - $signed({1'b0, 17'(count_low) * 17'd10});
  assign spread = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
  assign spacing_top = 28'(moved) * 28'sd255 + (offset_down ? 28'(spread) * 28'sd1265 : -(28'(spread) * 28'sd1265));
  assign spacing_bottom = 17'(spread[11:0]) * 17'd20;
  assign spacing_magnitude = spacing_top < 0 ? '0 : 26'(spacing_top) + 26'(spacing_bottom >> 1);

  assign numerator = state == DIVIDE_R ? {hits, 15'd0} + 26'(divided >> 1) : spacing_magnitude;
  assign denominator = state == DIVIDE_R ? 17'(divided) : spacing_bottom;

  restoring_divider #(.NUM_WIDTH(26), .DEN_WIDTH(17)) u_divider (.*);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      settle_left   <= '0;
      waited        <= '0;
      edge_cycles   <= '0;
      edge_snapshot <= '0;
      edge_count    <= '0;
      edge_done     <= 1'b0;
      span_snapshot <= '0;
      divided       <= '0;
      was_in_range  <= 1'b0;
      fine          <= 8'd128;
      r_cal         <= '0;
      hits          <= '0;
      samples       <= '0;
      spacing       <= '0;
      done          <= 1'b0;
      divide_start  <= 1'b0;
    end else begin
      done         <= 1'b0;
      divide_start <= 1'b0;
      was_in_range <= in_range;
      if (state != IDLE)
        fine <= FINE_START + 8'(lfsr[2:0]);

      // edge window, from the end of settling
      if (state == SETTLING) begin
        edge_snapshot <= edges;
        edge_cycles   <= '0;
        edge_done     <= 1'b0;
      end else if (!edge_done) begin
        edge_cycles <= edge_cycles + 1'b1;
        if (edge_cycles == EDGE_WINDOW - 1'b1) begin
          edge_count <= edges - edge_snapshot;
          edge_done  <= 1'b1;
        end
      end

      case (state)
        IDLE:
          if (start) begin
            hits        <= '0;
            samples     <= '0;
            divided     <= '0;
            waited      <= '0;
            settle_left <= SETTLE;
            state       <= SETTLING;
          end

        SETTLING:
          if (settle_left != 1)
            settle_left <= settle_left - 1'b1;
          else if (ready)
            state <= WAITING;

        WAITING:
          if (entry) begin
            hits          <= 11'd1;
            samples       <= 11'd1;
            span_snapshot <= edges;
            state         <= COUNTING;
          end else if (waited == ENTRY_LIMIT - 1'b1) begin
            state <= CLOSING;
          end else begin
            waited <= waited + 1'b1;
          end

        // whole wraps: stop at an entry once enough samples are in
        COUNTING:
          if ((entry && samples >= MIN_SAMPLES) || samples == MAX_SAMPLES) begin
            divided <= edges - span_snapshot;
            state   <= CLOSING;
          end else begin
            samples <= samples + 1'b1;
            if (in_range)
              hits <= hits + 1'b1;
          end

        CLOSING:
          if (edge_done) begin
            state        <= DIVIDE_R;
            divide_start <= 1'b1;
          end

        DIVIDE_R:
          if (divide_done) begin
            r_cal        <= samples == 0 || divided == 0 ? 16'd0 : quotient > 26'hFFFF ? 16'hFFFF : quotient[15:0];
            state        <= DIVIDE_SPACING;
            divide_start <= 1'b1;
          end

        DIVIDE_SPACING:
          if (divide_done) begin
            spacing <= quotient > 26'd511 ? 9'd511 : quotient[8:0];
            done    <= 1'b1;
            state   <= IDLE;
          end

        default: state <= IDLE;
      endcase

      if (cancel) begin
        state <= IDLE;
        done  <= 1'b0;
      end
    end

endmodule
