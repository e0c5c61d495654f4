// DCO gain calibration and fine preset by counting divided-clock edges.
// With the divider at N = 5 the divided edges are counted over 512 reference
// cycles at fine 0 and at fine 255 of the searched band. The difference gives
// c, the count per fine code in UQ0.16, and interpolating the target between
// the two counts gives the fine code that should hit it (the preset), which
// may fall outside 0..255 when the target sits near the band edge.
module gain_cal (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               cancel,   // back to idle, for a standby that ends the sequence
  input  logic               ready,  // the searched band has settled
  input  logic [3:0]         ratio,
  input  logic [11:0]        edges,
  output logic [7:0]         fine,
  output logic [11:0]        count_low,
  output logic [11:0]        count_high,
  output logic [15:0]        c_cal,
  output logic signed [10:0] preset,
  output logic               valid,
  output logic               done
);

  // A window of 512 cycles at N = 5 resolves about 1 MHz at the DCO, near
  // 3.5 fine codes. Sixteen cycles follow each code change so that the fine
  // DAC and the ratio change (taken at the divider's next terminal count)
  // have settled before counting starts, and a window also waits for ready,
  // since the search may have moved the band in its last step.
  localparam int WINDOW = 512;
  localparam int SETTLE = 16;

  typedef enum logic [1:0] {IDLE, MEASURING, DIVIDING} state_t;

  state_t      state;
  logic        high_side;
  logic        restart, last;
  logic [11:0] count;

  assign restart = (state == IDLE && start) || (state == MEASURING && last && !high_side);

  edge_window #(.SETTLE(SETTLE), .WINDOW(WINDOW)) u_window (.*);

  // interpolation operands
  // The target count at N = 5 over 512 cycles is N*102.4, so the preset is
  // (N*512 - 5*n0) * 255 / (5*(n255 - n0)), taken here with its sign apart.
  logic signed [16:0] offset;
  logic signed [12:0] spread;
  logic [15:0]        magnitude;
  logic [14:0]        denominator;
  logic [23:0]        numerator;
  logic               below;

  assign offset = $signed({1'b0, 16'(ratio) * 16'd512}) - $signed({1'b0, 16'(count_low) * 16'd5});
  assign spread = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
  assign below = offset < 0;
  assign magnitude = below ? 16'(-offset) : 16'(offset);
  assign denominator = 15'(spread[11:0]) * 15'd5;
  assign numerator = 24'(magnitude) * 24'd255 + 24'(denominator >> 1);

  logic        divide_start, divide_done;
  logic [23:0] quotient;

  restoring_divider #(.NUM_WIDTH(24), .DEN_WIDTH(15)) u_divider (.*);

  // c = spread * 65536 / 255, which is spread * 257 plus one from 128 up
  logic [20:0] c_wide;
  assign c_wide = 21'(spread[11:0]) * 21'd257 + (spread >= 128 ? 21'd1 : 21'd0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      high_side    <= 1'b0;
      fine         <= 8'd0;
      count_low    <= '0;
      count_high   <= '0;
      c_cal        <= '0;
      preset       <= '0;
      valid        <= 1'b0;
      done         <= 1'b0;
      divide_start <= 1'b0;
    end else begin
      done         <= 1'b0;
      divide_start <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            high_side <= 1'b0;
            fine      <= 8'd0;
            state     <= MEASURING;
          end

        MEASURING:
          if (last && !high_side) begin
            count_low <= count;
            high_side <= 1'b1;
            fine      <= 8'd255;
          end else if (last) begin
            count_high   <= count;
            state        <= DIVIDING;
            divide_start <= 1'b1;
          end

        // A fine DAC that moves the count by nothing or backwards gives c = 0
        // and no preset, and the normalization then fails on c.
        DIVIDING: begin
          if (spread <= 0) begin
            c_cal  <= '0;
            preset <= '0;
            valid  <= 1'b0;
            done   <= 1'b1;
            state  <= IDLE;
          end else if (divide_done) begin
            c_cal  <= c_wide > 21'hFFFF ? 16'hFFFF : c_wide[15:0];
            valid  <= 1'b1;
            if (quotient > 24'd1023)
              preset <= below ? -11'sd1024 : 11'sd1023;
            else
              preset <= below ? -$signed({1'b0, quotient[9:0]}) : $signed({1'b0, quotient[9:0]});
            done  <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase

      if (cancel) begin
        state <= IDLE;
        done  <= 1'b0;
      end
    end

endmodule
