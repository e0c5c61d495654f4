// Band tracking for temperature drift.
// While enabled, a fine code above 224 (or below 32) on 16 consecutive
// rising edges gives a one-cycle pulse on up (or down) and restarts the
// count, unless the coarse code already sits at 31 (or 0). The top then steps
// the coarse code and shifts the integrator by the band spacing. A code from
// which that shift would leave 0..255 does not count, because a fine range
// narrower than the spacing leaves the next band unable to reach the frequency.
module band_track (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [7:0] fine,
  input  logic [4:0] coarse,
  input  logic [8:0] spacing,
  output logic       up,
  output logic       down
);

  localparam logic [7:0] FINE_HIGH = 8'd224;
  localparam logic [7:0] FINE_LOW = 8'd32;
  localparam logic [3:0] LAST_CYCLE = 4'd15;  // 16th edge in a row

  logic [3:0] high_count, low_count;
  logic high, low;

  assign high = fine > FINE_HIGH && spacing <= 9'(fine);
  assign low = fine < FINE_LOW && spacing <= 9'(8'd255 - fine);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      high_count <= '0;
      low_count  <= '0;
      up         <= 1'b0;
      down       <= 1'b0;
    end else begin
      up   <= 1'b0;
      down <= 1'b0;

      // above the window
      if (!enable || !high)
        high_count <= '0;
      else if (high_count == LAST_CYCLE) begin
        high_count <= '0;
        up         <= coarse != 5'd31;
      end else
        high_count <= high_count + 4'd1;

      // below the window
      if (!enable || !low)
        low_count <= '0;
      else if (low_count == LAST_CYCLE) begin
        low_count <= '0;
        down      <= coarse != 5'd0;
      end else
        low_count <= low_count + 4'd1;
    end

endmodule
