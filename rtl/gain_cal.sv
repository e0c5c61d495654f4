// DCO gain calibration and fine preset by counting divided-clock edges at N = 5.
// The fine gain falls about threefold over the fine range, so the gain is
// counted over a fixed 64-code step centred where the loop will lock. A short
// chord count at fine 0 and 255 first finds that code roughly (the chord
// preset, which the sequencer uses for the band choice and the TDC calibration
// for the band spacing). The step is then counted about the centre that the
// sequencer hands back, and its two counts give c, the counts per fine code in
// UQ1.15, and the preset, interpolated from the step's own ends.
module gain_cal (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,       // chord counts
  input  logic               start_step,  // step counts about centre
  input  logic               cancel,      // back to idle, for a standby that ends the sequence
  input  logic               ready,       // the band has settled
  input  logic [3:0]         ratio,
  input  logic [11:0]        edges,
  input  logic signed [11:0] centre,
  output logic [7:0]         fine,
  output logic [11:0]        count_low,   // chord, scaled to 512 cycles
  output logic [11:0]        count_high,
  output logic signed [10:0] chord_preset,
  output logic               chord_valid,
  output logic               chord_done,
  output logic [7:0]         step_low,    // lower code of the step
  output logic [11:0]        step_count_low,
  output logic [11:0]        step_count_high,
  output logic [15:0]        c_cal,
  output logic signed [10:0] preset,
  output logic               valid,
  output logic               done
);

  // The chord windows only place the step and give the band spacing its
  // fine gain, so 128 cycles (about 4 MHz a count) do. The step windows of 512 cycles resolve about 1 MHz a count,
  // which is 1.5 to 5 % of the step's 64 codes. Sixteen cycles follow each
  // code change so that the fine DAC and the ratio change (taken at the
  // divider's next terminal count) have settled, and a window also waits for
  // ready after a band change.
  localparam int SETTLE = 16;
  localparam int CHORD_WINDOW = 128;
  localparam int STEP_WINDOW = 512;
  localparam int HALF_STEP = 32;
  localparam logic [7:0] LOW_LAST = 8'(255 - 2 * HALF_STEP);
  localparam logic signed [11:0] HALF = 12'(HALF_STEP);

  typedef enum logic [2:0] {IDLE, CHORD, CHORD_DIVIDE, STEP, STEP_DIVIDE} state_t;

  state_t      state;
  logic        high_side;
  logic        chord_restart, chord_last, step_restart, step_last;
  logic [11:0] chord_count, step_count;

  assign chord_restart = (state == IDLE && start) || (state == CHORD && chord_last && !high_side);
  assign step_restart = (state == IDLE && start_step) || (state == STEP && step_last && !high_side);

  edge_window #(.SETTLE(SETTLE), .WINDOW(CHORD_WINDOW)) u_chord_window (
    .clk     (clk),
    .rst_n   (rst_n),
    .restart (chord_restart),
    .ready   (ready),
    .edges   (edges),
    .count   (chord_count),
    .last    (chord_last)
  );

  edge_window #(.SETTLE(SETTLE), .WINDOW(STEP_WINDOW)) u_step_window (
    .clk     (clk),
    .rst_n   (rst_n),
    .restart (step_restart),
    .ready   (ready),
    .edges   (edges),
    .count   (step_count),
    .last    (step_last)
  );

  // lower end of the step, kept inside the fine range
  logic [7:0] step_from;
  always_comb
    if (centre < HALF)
      step_from = 8'd0;
    else if (centre > $signed({4'b0, LOW_LAST}) + HALF)
      step_from = LOW_LAST;
    else
      step_from = 8'(centre - HALF);

  // interpolation operands
  // The target counts N*102.4 over 512 cycles at N = 5. From the chord the
  // preset is (N*512 - 5*n0) * 255 / (5*(n255 - n0)), and from the step it is
  // its lower code plus (N*512 - 5*n_low) * 64 / (5*(n_high - n_low)), each
  // taken here with its sign apart.
  logic               stepping;
  logic [11:0]        base_count;
  logic signed [12:0] spread;
  logic signed [16:0] offset;
  logic [15:0]        magnitude;
  logic [14:0]        denominator;
  logic [23:0]        numerator;
  logic               below;

  assign stepping = state == STEP_DIVIDE;
  assign base_count = stepping ? step_count_low : count_low;
  assign spread = stepping ? $signed({1'b0, step_count_high}) - $signed({1'b0, step_count_low})
                           : $signed({1'b0, count_high}) - $signed({1'b0, count_low});
  assign offset = $signed({1'b0, 16'(ratio) * 16'd512}) - $signed({1'b0, 16'(base_count) * 16'd5});
  assign below = offset < 0;
  assign magnitude = below ? 16'(-offset) : 16'(offset);
  assign denominator = 15'(spread[11:0]) * 15'd5;
  assign numerator = (stepping ? 24'(magnitude) * 24'(2 * HALF_STEP) : 24'(magnitude) * 24'd255)
                   + 24'(denominator >> 1);

  logic        divide_start, divide_done;
  logic [23:0] quotient;

  restoring_divider #(.NUM_WIDTH(24), .DEN_WIDTH(15)) u_divider (.*);

  // signed quotient, kept inside the preset's range
  logic signed [11:0] moved;
  assign moved = quotient > 24'd1023 ? (below ? -12'sd1024 : 12'sd1023)
               : below ? -$signed({2'b0, quotient[9:0]}) : $signed({2'b0, quotient[9:0]});

  // step preset, its lower code added
  logic signed [12:0] step_preset;
  assign step_preset = 13'(moved) + $signed({5'b0, step_low});

  // c = spread * 32768 / 64 over the 64-code step
  logic [20:0] c_wide;
  assign c_wide = 21'(spread[11:0]) << 9;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      high_side       <= 1'b0;
      fine            <= 8'd0;
      count_low       <= '0;
      count_high      <= '0;
      chord_preset    <= '0;
      chord_valid     <= 1'b0;
      chord_done      <= 1'b0;
      step_low        <= '0;
      step_count_low  <= '0;
      step_count_high <= '0;
      c_cal           <= '0;
      preset          <= '0;
      valid           <= 1'b0;
      done            <= 1'b0;
      divide_start    <= 1'b0;
    end else begin
      chord_done   <= 1'b0;
      done         <= 1'b0;
      divide_start <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            high_side <= 1'b0;
            fine      <= 8'd0;
            state     <= CHORD;
          end else if (start_step) begin
            high_side <= 1'b0;
            step_low  <= step_from;
            fine      <= step_from;
            state     <= STEP;
          end

        CHORD:
          if (chord_last && !high_side) begin
            count_low <= chord_count << 2;
            high_side <= 1'b1;
            fine      <= 8'd255;
          end else if (chord_last) begin
            count_high   <= chord_count << 2;
            state        <= CHORD_DIVIDE;
            divide_start <= 1'b1;
          end

        // A fine DAC that moves the count by nothing or backwards gives no
        // preset, and the sequencer fails on it.
        CHORD_DIVIDE:
          if (spread <= 0) begin
            chord_preset <= '0;
            chord_valid  <= 1'b0;
            chord_done   <= 1'b1;
            state        <= IDLE;
          end else if (divide_done) begin
            chord_preset <= 11'(moved);
            chord_valid  <= 1'b1;
            chord_done   <= 1'b1;
            state        <= IDLE;
          end

        STEP:
          if (step_last && !high_side) begin
            step_count_low <= step_count;
            high_side      <= 1'b1;
            fine           <= step_low + 8'(2 * HALF_STEP);
          end else if (step_last) begin
            step_count_high <= step_count;
            state           <= STEP_DIVIDE;
            divide_start    <= 1'b1;
          end

        STEP_DIVIDE:
          if (spread <= 0) begin
            c_cal  <= '0;
            preset <= '0;
            valid  <= 1'b0;
            done   <= 1'b1;
            state  <= IDLE;
          end else if (divide_done) begin
            c_cal  <= c_wide > 21'hFFFF ? 16'hFFFF : c_wide[15:0];
            preset <= step_preset > 13'sd1023 ? 11'sd1023 : step_preset < -13'sd1024 ? -11'sd1024 : 11'(step_preset);
            valid  <= 1'b1;
            done   <= 1'b1;
            state  <= IDLE;
          end

        default: state <= IDLE;
      endcase

      if (cancel) begin
        state      <= IDLE;
        done       <= 1'b0;
        chord_done <= 1'b0;
      end
    end

endmodule
