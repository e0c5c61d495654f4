// Lock detector on the captured TDC word and the divided clock.
// Lock is flagged after 64 consecutive cycles whose dither-corrected error is
// within +-2 steps, each with a fresh divided edge and the integrator off its
// rails. Once flagged, 4 consecutive cycles that are saturated (k = 16) or
// missing their divided edge, or an integrator at a rail, drop it and disarm
// the loss rule until lock is flagged again.
module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       div,
  input  logic [4:0] count,
  input  logic signed [9:0] corrected,  // eighth steps, as pi_filter decodes it
  input  logic       rail,
  output logic       lock
);

  localparam logic [5:0] LOCK_CYCLES = 6'd63;  // 64th good cycle sets lock
  localparam logic [1:0] LOSS_CYCLES = 2'd3;   // 4th bad cycle drops it
  localparam logic signed [9:0] WINDOW = 10'sd16;  // 2 steps in eighths

  // divided-edge toggle
  logic toggle;

  always_ff @(posedge div or negedge rst_n)
    if (!rst_n)
      toggle <= 1'b0;
    else
      toggle <= ~toggle;

  // The first synchronizer flop samples on the falling edge of ref. In lock
  // the divided edge sits at the rising edge, so sampling half a period away
  // sees exactly one toggle per cycle even with jitter across the edge.
  logic toggle_meta, toggle_sync, toggle_last;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      toggle_meta <= 1'b0;
    else
      toggle_meta <= toggle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      toggle_sync <= 1'b0;
      toggle_last <= 1'b0;
    end else begin
      toggle_sync <= toggle_meta;
      toggle_last <= toggle_sync;
    end

  // cycle classes, the word delayed to line up with its divided edge
  // The raw count is not enough: with the dither on, a steady error of 2.9
  // steps reads k = 2 in every cycle, so we judge the error with the dither
  // added back.
  logic word_near, word_saturated;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_near      <= 1'b0;
      word_saturated <= 1'b0;
    end else begin
      word_near      <= corrected >= -WINDOW && corrected <= WINDOW;
      word_saturated <= count >= 5'd16;
    end

  logic edge_seen, good, bad;
  assign edge_seen = toggle_sync != toggle_last;
  assign good = word_near && edge_seen && !rail;
  assign bad = word_saturated || !edge_seen;

  // counters
  logic [5:0] good_run;
  logic [1:0] bad_run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock     <= 1'b0;
      good_run <= '0;
      bad_run  <= '0;
    end else if (!enable) begin
      lock     <= 1'b0;
      good_run <= '0;
      bad_run  <= '0;
    end else if (!lock) begin
      bad_run <= '0;
      if (!good)
        good_run <= '0;
      else if (good_run == LOCK_CYCLES)
        lock <= 1'b1;
      else
        good_run <= good_run + 1'b1;
    end else begin
      good_run <= '0;
      if (rail) begin
        lock    <= 1'b0;
        bad_run <= '0;
      end else if (!bad) begin
        bad_run <= '0;
      end else if (bad_run == LOSS_CYCLES) begin
        lock    <= 1'b0;
        bad_run <= '0;
      end else begin
        bad_run <= bad_run + 1'b1;
      end
    end

endmodule
