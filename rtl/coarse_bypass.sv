// DCO enable and coarse code register, with the bypass strobe of the DCO's filters.
// The codes are registered here, so the strobe rises on the very edge that applies
// a new band or starts the DCO, and settled stays low until the band has stopped
// moving: strobe 16 and wait 32 cycles after a band change, 64 and 80 after a
// start, which finds the coarse filter discharged, and after a move's table load.
// A tracking step in lock (quiet)
// goes through the filter without either, and when lock ends on a band that a
// quiet step set, the strobe settles it then. With the DCO off the strobe is low,
// except while the bias wait or restore charges the fine reference.
module coarse_bypass (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] coarse_next,
  input  logic       enable_next,
  input  logic       quiet,
  input  logic       in_lock,
  input  logic       load_next,    // the next change loads a table entry
  input  logic       charge_next,
  output logic [4:0] coarse,
  output logic       enable,
  output logic       byp,
  output logic       settled
);

  localparam int BYPASS_CYCLES = 16;
  localparam int COARSE_SETTLE_CYCLES = 32;
  localparam int ENABLE_BYPASS_CYCLES = 64;
  localparam int ENABLE_SETTLE_CYCLES = ENABLE_BYPASS_CYCLES + COARSE_SETTLE_CYCLES - BYPASS_CYCLES;
  localparam logic [6:0] SETTLE_LAST = 7'(COARSE_SETTLE_CYCLES - 1);
  localparam logic [6:0] ENABLE_LAST = 7'(ENABLE_SETTLE_CYCLES - 1);
  localparam logic [6:0] BYPASS_END = 7'(COARSE_SETTLE_CYCLES - BYPASS_CYCLES);

  // a change that the next edge applies, strobed or not
  logic moved, glide, drifting, change, start;
  assign moved = enable_next && (coarse_next != coarse || !enable);
  assign glide = moved && enable && quiet && in_lock;
  assign change = (moved && !glide) || (enable_next && enable && drifting && !in_lock);
  assign start = enable_next && !enable;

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

  // Cycles left of the settling wait. The strobe ends 16 cycles before the
  // wait does, in every case. A band change inside a start's wait keeps the
  // longer wait.
  // A move's table load gets the start's strobe. It may step ten bands, and 16
  // cycles at ss leave 2.5 % of that step, which the filter then lets go over
  // 11.6 us as a ramp that the loop lags by 4 TDC steps.
  logic [6:0] left;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      left <= '0;
      byp  <= 1'b0;
    end else if (change) begin
      left <= start || load_next ? ENABLE_LAST : left > SETTLE_LAST ? left - 1'b1 : SETTLE_LAST;
      byp  <= 1'b1;
    end else begin
      if (left != 0)
        left <= left - 1'b1;
      byp <= charge_next || enable_next && left > BYPASS_END;
    end

  assign settled = left == 0 && !change;

endmodule
