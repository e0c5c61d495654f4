// DCO enable and coarse code register, with the bypass strobe of the coarse filter.
// The codes are registered here, so the strobe rises on the very edge that
// applies a new band or starts the DCO and stays high for 16 cycles, and
// settled is low from the change until 32 cycles have passed. A tracking step
// in lock (quiet) goes through the filter without either, and when lock ends
// on a band that a quiet step set, the strobe settles it then.
module coarse_bypass (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] coarse_next,
  input  logic       enable_next,
  input  logic       quiet,
  input  logic       in_lock,
  output logic [4:0] coarse,
  output logic       enable,
  output logic       byp,
  output logic       settled
);

  localparam int BYPASS_CYCLES = 16;
  localparam int COARSE_SETTLE_CYCLES = 32;
  localparam logic [4:0] SETTLE_LAST = 5'(COARSE_SETTLE_CYCLES - 1);
  localparam logic [4:0] BYPASS_END = 5'(COARSE_SETTLE_CYCLES - BYPASS_CYCLES);

  // a change that the next edge applies, strobed or not
  logic moved, glide, drifting, change;
  assign moved = enable_next && (coarse_next != coarse || !enable);
  assign glide = moved && enable && quiet && in_lock;
  assign change = (moved && !glide) || (enable_next && enable && drifting && !in_lock);

  // codes to the DCO
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      coarse <= 5'd16;
      enable <= 1'b0;
    end else begin
      coarse <= coarse_next;
      enable <= enable_next;
    end

  // band set by a quiet step and not strobed since
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      drifting <= 1'b0;
    else if (change)
      drifting <= 1'b0;
    else if (glide)
      drifting <= 1'b1;

  // Cycles left of the settling wait. The strobe ends once 16 of them have
  // passed, at the same count in every case.
  logic [4:0] left;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      left <= '0;
      byp  <= 1'b0;
    end else if (change) begin
      left <= SETTLE_LAST;
      byp  <= 1'b1;
    end else begin
      if (left != 0)
        left <= left - 1'b1;
      byp <= enable_next && left > BYPASS_END;
    end

  assign settled = left == 0 && !change;

endmodule
