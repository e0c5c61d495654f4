// Integrator shift of a band-tracking step, whole or spread out.
// A strobed step in acquisition gets the whole band spacing in the cycle that
// applies the new band. A quiet step in lock moves the band through the DCO's
// coarse filter over tens of microseconds, so the shift follows it to first
// order, 1/1024 of what is left each cycle (1024 cycles, 10.2 us).
module track_shift (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               active,
  input  logic               step,
  input  logic               up,
  input  logic               quiet,
  input  logic [8:0]         spacing,
  output logic               nudge,
  output logic signed [31:0] shift,     // codes, 20 fraction bits
  output logic signed [31:0] pending,   // shift still to come, for the write-back
  output logic               quiet_step,
  output logic               gliding
);

  // The hold ends with under 4 codes left, about 35 us after a step of 125.
  localparam logic [31:0] GLIDE_END = 32'd4 << 20;

  // step applied a cycle later, with the coarse code that coarse_bypass applies
  logic apply, apply_up, apply_quiet;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      apply       <= 1'b0;
      apply_up    <= 1'b0;
      apply_quiet <= 1'b0;
    end else begin
      apply       <= step;
      apply_up    <= up;
      apply_quiet <= quiet;
    end

  assign quiet_step = apply && apply_quiet;

  // shift due, the new step included
  logic signed [31:0] jump, due;
  assign jump = apply_up ? -$signed({3'b0, spacing, 20'b0}) : $signed({3'b0, spacing, 20'b0});
  assign due = apply ? pending + jump : pending;

  // first-order share, rounded toward zero
  // Once the share truncates to nothing, the few LSBs left go in at once, so
  // the glide ends at exactly zero.
  logic [31:0] size, portion, share;
  assign size = due < 0 ? 32'(-due) : 32'(due);
  assign portion = size >> 10;
  assign share = portion == 0 ? size : portion;

  // A whole step, or a loop that stopped running, takes all that is due.
  logic whole, glide_mode;
  assign whole = !active || (apply ? !apply_quiet : !glide_mode);
  assign shift = whole ? due : (due < 0 ? -$signed(share) : $signed(share));
  assign nudge = shift != 0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pending    <= '0;
      glide_mode <= 1'b0;
    end else begin
      pending <= due - shift;
      if (!active)
        glide_mode <= 1'b0;
      else if (apply)
        glide_mode <= apply_quiet;
    end

  assign gliding = quiet_step || (pending < 0 ? 32'(-pending) : 32'(pending)) >= GLIDE_END;

endmodule
