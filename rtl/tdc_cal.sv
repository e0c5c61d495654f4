// TDC step calibration by code density, and the coarse band spacing.
// Two bands away at a constant fine code the divided edge slips through its own
// period, and the TDC words, weighted to spread the window's edges over eight
// codes, are summed from a start word until the phase returns within two codes
// of it, which closes the set of phases; over D divided edges the sum is
// 200 * D * step / Tref. A slip near p/q of the divided period keeps the phases
// on q lanes, seen as a first return that comes back at 2q or as a stretch with
// nothing in range, and the fine code then moves by a fraction of a code sized
// from the chord's gain before the count starts again. A fixed edge window at
// the run's mean fine code gives the band spacing.
module tdc_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cancel,   // back to idle, for a standby that ends the sequence
  input  logic        ready,        // the offset band has settled
  input  logic        offset_down,  // DCO two bands below the searched band
  input  logic [3:0]  ratio,
  input  logic [4:0]  count,        // captured k of the TDC word
  input  logic        sign,         // captured sign of the same word
  input  logic [11:0] edges,
  input  logic [11:0] count_low,    // chord at fine 0 and 255, N = 5, 512-cycle units
  input  logic [11:0] count_high,
  output logic [7:0]  fine,
  output logic [15:0] r_cal,
  output logic [13:0] hits,         // weighted
  output logic [10:0] samples,
  output logic [8:0]  spacing,
  output logic        done
);

  // Counts in reference cycles. The run ends at the first closed return after
  // MIN_SAMPLES words, or, once RUN_CYCLES have passed since the settling, at
  // the last closed return after SNAP_SAMPLES words, so it mostly ends with
  // the 1024-cycle edge window. Moves of the fine code stop after three for
  // lanes and five for quiet stretches (QUIET_WAIT cycles without a start
  // word, QUIET_RUN without a word in range). A TDC that never reads a start
  // word gives r = 0, which fails the normalization's window.
  localparam logic [4:0]  SETTLE          = 5'd16;
  localparam logic [1:0]  NUDGE_SETTLE    = 2'd3;
  localparam logic [4:0]  START_MAX       = 5'd11;
  localparam logic [5:0]  RETURN_CODES    = 6'd2;   // a return that closes the count
  localparam logic [5:0]  LANE_CODES      = 6'd3;   // the first return, on the start's lane
  localparam logic [5:0]  STATIC_CODES    = 6'd4;   // the same lane at 2q, within the wander of the slip
  localparam logic [10:0] MIN_SAMPLES     = 11'd600;
  localparam logic [10:0] SNAP_SAMPLES    = 11'd200;
  localparam logic [10:0] RUN_CYCLES      = 11'd1040;
  localparam logic [6:0]  LANES_MAX       = 7'd64;
  localparam logic [8:0]  QUIET_WAIT      = 9'd64;
  localparam logic [7:0]  QUIET_RUN       = 8'd128;
  localparam logic [8:0]  ENTRY_LIMIT     = 9'd256;
  localparam logic [1:0]  STATIC_NUDGES   = 2'd3;
  localparam logic [2:0]  QUIET_NUDGES    = 3'd5;
  localparam logic [10:0] EDGE_WINDOW     = 11'd1024;
  localparam logic [9:0]  FINE_START4     = 10'd512;  // fine 128, quarter codes
  localparam logic [9:0]  FINE_TOP4       = 10'd1020;
  localparam logic [6:0]  NUDGE_MAX4      = 7'd64;
  // A move of j quarter codes shifts the slip by j * g / 4, with g the slip a
  // code, 5 * (count_high - count_low) / (255 * 512 * N). For lanes of q words
  // to sweep the period in 120 words it must be 1 / (120 * q): j = 870 * N / (D * q).
  localparam logic [9:0]  NUDGE_SCALE     = 10'd870;

  typedef enum logic [3:0] {IDLE, SETTLING, WAITING, COUNTING, NUDGE, CLOSING, DIVIDE_R, DIVIDE_SPACING} state_t;

  state_t      state;
  logic [4:0]  settle_left;
  logic [8:0]  waited;
  logic [7:0]  quiet;
  logic [10:0] elapsed;
  logic [11:0] edge_snapshot, edge_count, span_snapshot, divided;
  logic [17:0] fine_sum;
  logic        edge_done;
  logic [9:0]  fine4;
  logic [1:0]  fraction_acc;
  logic [1:0]  static_nudges;
  logic [2:0]  quiet_nudges;
  logic [5:0]  nudge_lanes;

  // start word and first return
  logic signed [5:0] start_code;
  logic [10:0] first_k;
  logic        first_seen;
  logic [5:0]  lane_index;  // words since the first return, modulo first_k

  // last closed return after SNAP_SAMPLES
  logic [13:0] snap_hits;
  logic [11:0] snap_divided;
  logic [10:0] snap_samples;
  logic        snap_valid;

  // word in range, weight, return to the start's code
  logic        in_range, start_word, returned, on_start_lane, near_start;
  logic [3:0]  weight;
  logic signed [5:0] code, code_distance;
  logic        few_lanes, on_lanes, lanes_static;

  assign in_range = count < 5'd16;
  assign weight = count <= 5'd8 ? 4'd8 : 4'(5'd16 - count);
  assign start_word = in_range && count <= START_MAX;
  // signed code, in order across the sign flip: k on the sign-high side, -(k+1) on the other
  assign code = sign ? $signed({1'b0, count}) : -$signed({1'b0, count}) - 6'sd1;
  assign code_distance = code - start_code;
  assign returned = in_range && code_distance >= -$signed(RETURN_CODES) && code_distance <= $signed(RETURN_CODES);
  assign on_start_lane = in_range && code_distance >= -$signed(LANE_CODES) && code_distance <= $signed(LANE_CODES);
  assign near_start = in_range && code_distance >= -$signed(STATIC_CODES) && code_distance <= $signed(STATIC_CODES);

  // Lanes: a first return q words in comes back at 2q while the phase has
  // moved by less than four codes, and a return a whole number of first returns
  // in closes only the lanes.
  assign few_lanes = first_seen && first_k < 11'(LANES_MAX);
  assign on_lanes = few_lanes && lane_index == 0;
  assign lanes_static = few_lanes && samples == {first_k[9:0], 1'b0} && near_start
                     && static_nudges < STATIC_NUDGES;

  // r = round(hits * 2^17 / (25 * D)), move = round(870 * N / (D_chord * q)),
  // spacing as below
  logic        divide_start, divide_done;
  logic [31:0] numerator, quotient;
  logic [17:0] denominator;
  logic [11:0] chord_spread;
  logic [17:0] nudge_bottom;

  assign chord_spread = count_high > count_low ? count_high - count_low : 12'd1;
  assign nudge_bottom = 18'(chord_spread) * 18'(nudge_lanes);

  // spacing = (255 * (m*N - 10*n0) - 10 * F * D) / (20 * D) with the offset up,
  // with D = n255 - n0, F the mean fine code over the edge window (its sum over
  // 1024 cycles) and the top negated when the offset is down
  logic signed [17:0] moved;
  logic signed [12:0] spread;
  logic [11:0]        spread_used;
  logic signed [27:0] spacing_top, fine_term;
  logic [33:0]        fine_product;
  logic [25:0]        spacing_magnitude;
  logic [16:0]        spacing_bottom;

  assign moved = offset_down
               ? $signed({1'b0, 17'(count_low) * 17'd10}) - $signed({1'b0, 17'(edge_count) * 17'(ratio)})
               : $signed({1'b0, 17'(edge_count) * 17'(ratio)}) - $signed({1'b0, 17'(count_low) * 17'd10});
  assign spread = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
  assign spread_used = spread[12] ? 12'd0 : spread[11:0];
  assign fine_product = 34'(fine_sum) * 34'd10 * 34'(spread_used);
  assign fine_term = $signed({2'b0, 26'((fine_product + 34'd512) >> 10)});
  assign spacing_top = 28'(moved) * 28'sd255 + (offset_down ? fine_term : -fine_term);
  assign spacing_bottom = 17'(spread_used) * 17'd20;
  assign spacing_magnitude = spacing_top < 0 ? '0 : 26'(spacing_top) + 26'(spacing_bottom >> 1);

  always_comb
    case (state)
      DIVIDE_R: begin
        numerator   = {hits, 17'd0} + 32'((18'(divided) * 18'd25) >> 1);
        denominator = 18'(divided) * 18'd25;
      end
      NUDGE: begin
        numerator   = 32'(14'(NUDGE_SCALE) * 14'(ratio)) + 32'(nudge_bottom >> 1);
        denominator = nudge_bottom;
      end
      default: begin
        numerator   = 32'(spacing_magnitude);
        denominator = 18'(spacing_bottom);
      end
    endcase

  restoring_divider #(.NUM_WIDTH(32), .DEN_WIDTH(18)) u_divider (.*);

  // a move of one to NUDGE_MAX4 quarter codes, clamped at the top of the range
  logic [6:0]  nudge_step;
  logic [10:0] nudged;
  assign nudge_step = quotient > 32'(NUDGE_MAX4) ? NUDGE_MAX4 : quotient == 0 ? 7'd1 : quotient[6:0];
  assign nudged = 11'(fine4) + 11'(nudge_step);

  // fine code: quarter codes through a first-order sigma-delta
  logic [2:0] fraction_sum;
  assign fraction_sum = {1'b0, fraction_acc} + {1'b0, fine4[1:0]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fine         <= 8'd128;
      fraction_acc <= '0;
    end else if (state == IDLE) begin
      fine         <= 8'd128;
      fraction_acc <= '0;
    end else begin
      fraction_acc <= fraction_sum[1:0];
      fine         <= fine4[9:2] + 8'(fraction_sum[2]);
    end

  // a move of the fine code for q lanes, sized by the divider
  task automatic move(input logic [5:0] lanes);
    nudge_lanes  <= lanes;
    divide_start <= 1'b1;
    state        <= NUDGE;
  endtask

  // run
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      settle_left   <= '0;
      waited        <= '0;
      quiet         <= '0;
      elapsed       <= '0;
      edge_snapshot <= '0;
      edge_count    <= '0;
      fine_sum      <= '0;
      edge_done     <= 1'b0;
      span_snapshot <= '0;
      divided       <= '0;
      fine4         <= FINE_START4;
      static_nudges <= '0;
      quiet_nudges  <= '0;
      nudge_lanes   <= '0;
      start_code    <= '0;
      first_k       <= '0;
      first_seen    <= 1'b0;
      lane_index    <= '0;
      snap_hits     <= '0;
      snap_divided  <= '0;
      snap_samples  <= '0;
      snap_valid    <= 1'b0;
      r_cal         <= '0;
      hits          <= '0;
      samples       <= '0;
      spacing       <= '0;
      done          <= 1'b0;
      divide_start  <= 1'b0;
    end else begin
      done         <= 1'b0;
      divide_start <= 1'b0;

      // edge window and run time, from the end of settling
      if (state == SETTLING) begin
        edge_snapshot <= edges;
        elapsed       <= '0;
        fine_sum      <= '0;
        edge_done     <= 1'b0;
      end else begin
        if (elapsed != 11'h7FF)
          elapsed <= elapsed + 1'b1;
        if (!edge_done) begin
          fine_sum <= fine_sum + 18'(fine);
          if (elapsed == EDGE_WINDOW - 1'b1) begin
            edge_count <= edges - edge_snapshot;
            edge_done  <= 1'b1;
          end
        end
      end

      case (state)
        IDLE:
          if (start) begin
            hits          <= '0;
            samples       <= '0;
            divided       <= '0;
            waited        <= '0;
            quiet         <= '0;
            fine4         <= FINE_START4;
            static_nudges <= '0;
            quiet_nudges  <= '0;
            snap_valid    <= 1'b0;
            settle_left   <= SETTLE;
            state         <= SETTLING;
          end

        SETTLING:
          if (settle_left != 1)
            settle_left <= settle_left - 1'b1;
          else if (ready)
            state <= WAITING;

        WAITING:
          if (settle_left != 0) begin
            settle_left <= settle_left - 1'b1;
          end else if (start_word) begin
            hits          <= 14'(weight);
            samples       <= 11'd1;
            span_snapshot <= edges;
            start_code    <= code;
            first_seen    <= 1'b0;
            snap_valid    <= 1'b0;
            quiet         <= '0;
            state         <= COUNTING;
          end else if (waited == QUIET_WAIT - 1'b1 && quiet_nudges < QUIET_NUDGES) begin
            quiet_nudges <= quiet_nudges + 1'b1;
            move(6'd1);
          end else if (waited == ENTRY_LIMIT - 1'b1) begin
            hits    <= '0;
            samples <= '0;
            divided <= '0;
            state   <= CLOSING;
          end else begin
            waited <= waited + 1'b1;
          end

        // Each word is sample number samples. A closed return ends the run or
        // is kept, a repeat of few lanes or a quiet stretch moves the fine
        // code, and otherwise the word is counted.
        COUNTING:
          if (lanes_static) begin
            static_nudges <= static_nudges + 1'b1;
            move(first_k[5:0]);
          end else if (quiet == QUIET_RUN - 1'b1 && quiet_nudges < QUIET_NUDGES) begin
            quiet_nudges <= quiet_nudges + 1'b1;
            move(6'd1);
          end else if (returned && !on_lanes && samples >= MIN_SAMPLES) begin
            divided <= edges - span_snapshot;
            state   <= CLOSING;
          end else if (elapsed >= RUN_CYCLES && (snap_valid || samples >= SNAP_SAMPLES)) begin
            if (snap_valid) begin
              hits    <= snap_hits;
              divided <= snap_divided;
              samples <= snap_samples;
            end else begin
              divided <= edges - span_snapshot;
            end
            state <= CLOSING;
          end else begin
            if (returned && !on_lanes && samples >= SNAP_SAMPLES) begin
              snap_hits    <= hits;
              snap_divided <= edges - span_snapshot;
              snap_samples <= samples;
              snap_valid   <= 1'b1;
            end
            if (on_start_lane && !first_seen) begin
              first_k     <= samples;
              first_seen  <= 1'b1;
              lane_index  <= 6'd1;
            end else if (first_seen) begin
              lane_index <= 11'(lane_index) + 11'd1 == first_k ? 6'd0 : lane_index + 1'b1;
            end
            if (samples != 11'h7FF)
              samples <= samples + 1'b1;
            if (in_range) begin
              hits  <= hits + 14'(weight);
              quiet <= '0;
            end else if (quiet != QUIET_RUN - 1'b1) begin
              quiet <= quiet + 1'b1;
            end
          end

        NUDGE:
          if (divide_done) begin
            fine4       <= nudged > 11'(FINE_TOP4) ? FINE_TOP4 : nudged[9:0];
            settle_left <= 5'(NUDGE_SETTLE);
            waited      <= '0;
            quiet       <= '0;
            state       <= WAITING;
          end

        CLOSING:
          if (edge_done) begin
            state        <= DIVIDE_R;
            divide_start <= 1'b1;
          end

        DIVIDE_R:
          if (divide_done) begin
            r_cal        <= samples == 0 || divided == 0 ? 16'd0 : quotient > 32'hFFFF ? 16'hFFFF : quotient[15:0];
            state        <= DIVIDE_SPACING;
            divide_start <= 1'b1;
          end

        DIVIDE_SPACING:
          if (divide_done) begin
            spacing <= quotient > 32'd511 ? 9'd511 : quotient[8:0];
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
