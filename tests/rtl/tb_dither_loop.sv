// Closed-loop check of pi_filter with the reference dither and the sigma-delta
`timescale 1ns/1ps

module tb_dither_loop;

  localparam logic [19:0] KP = 20'd32634;  // gain_norm at the design point, N = 10
  localparam logic [19:0] KI = 20'd7180;
  localparam int SETTLE = 1000, MEASURED = 4000;

  logic clk = 1'b0, rst_n = 1'b1, enable = 1'b0, load = 1'b0, sign = 1'b0;
  logic dither_on = 1'b0, sd_enable = 1'b0;
  logic [15:0] q = '0;
  logic [2:0] dth_live, dth;
  logic [7:0] fine;
  logic [4:0] count;
  logic rail, boost;

  // A bench that keeps the dither from the filter sees the uncorrected TDC.
  bit tell_filter = 1'b1;
  assign dth = tell_filter ? dth_live : 3'd0;

  dither u_dither (.clk, .rst_n, .enable(dither_on), .dth(dth_live));

  pi_filter u_pi_filter (
    .clk, .rst_n, .enable, .load, .gear(1'b1), .preset(28'd100 << 20), .kp(KP), .ki(KI), .sign, .q,
    .dth, .sd_enable, .nudge(1'b0), .nudge_shift(32'sd0), .fine, .count, .rail, .boost
  );

  always #5 clk = ~clk;

  `include "check.svh"
  `include "discrete_loop.svh"

  // Divided-edge error (positive: divided clock late), a random walk of
  // accumulated DCO jitter, and the TDC against the dithered reference. The
  // first code edges sit at +-first_edge steps, then one step apart.
  real error_ps = 0.0, jitter_ps = 0.0, first_edge = 1.0, seen, beyond;
  int k, seed = 7;

  always @(posedge clk)
    if (closed) begin
      error_ps = error_ps - PS_PER_CODE * (real'(fine) - TARGET) + jitter_ps * $dist_normal(seed, 0, 1000) / 1000.0;
      seen = error_ps - dth_live * STEP_PS / 8.0;
      beyond = (seen < 0.0 ? -seen : seen) / STEP_PS - first_edge;
      k = beyond < 0.0 ? 0 : 1 + int'($floor(beyond));
      if (k > 16) k = 16;
      sign <= seen > 0.0;
      q <= 16'((17'(1) << k) - 1);
    end

  real sum, sum_square, mean, rms, widest, no_sd_rms;

  task automatic run_loop(input bit dither, input bit sd, input real edge_steps, input real jitter,
                          input string what);
    closed = 1'b0;
    enable = 1'b0;
    dither_on = dither;
    sd_enable = sd;
    first_edge = edge_steps;
    jitter_ps = jitter;
    error_ps = 0.0;
    release_loop();
    repeat (SETTLE) @(posedge clk);
    sum = 0.0;
    sum_square = 0.0;
    widest = 0.0;
    repeat (MEASURED) begin
      @(posedge clk) #1;
      sum += error_ps;
      sum_square += error_ps * error_ps;
      if (error_ps > widest) widest = error_ps;
      if (-error_ps > widest) widest = -error_ps;
    end
    mean = sum / MEASURED;
    rms = $sqrt(sum_square / MEASURED - mean * mean);
    $display("%s: mean %0.2f ps, rms %0.2f ps, peak %0.1f ps", what, mean, rms, widest);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    @(posedge clk) #1;

    // the subtraction puts the lock point at zero; without it the loop
    // settles where the mean dither delay (3.5/8 step, 13.1 ps) is cancelled
    run_loop(1'b1, 1'b0, 1.0, 1.5, "dither, 1.5 ps jitter");
    check(mean > -2.0 && mean < 2.0, "dithered loop locks at zero phase");
    check(widest < STEP_PS, "dithered loop within one step");
    tell_filter = 1'b0;
    run_loop(1'b1, 1'b0, 1.0, 1.5, "dither not subtracted");
    check(mean > 10.0 && mean < 16.0, "without the subtraction the loop sits near +13 ps");
    tell_filter = 1'b1;

    // sigma-delta on top
    run_loop(1'b1, 1'b1, 1.0, 1.5, "dither and sigma-delta");
    check(mean > -2.0 && mean < 2.0 && widest < STEP_PS, "sigma-delta keeps the lock point");

    // Without jitter the fine code's own steps dominate, and the sigma-delta
    // should take out most of them.
    run_loop(1'b1, 1'b0, 1.0, 0.0, "dither, no jitter");
    no_sd_rms = rms;
    run_loop(1'b1, 1'b1, 1.0, 0.0, "dither and sigma-delta, no jitter");
    check(rms < 0.8 * no_sd_rms, "sigma-delta lowers the noiseless wander");

    // a central code 1.8 steps wide each side, as in the slow-corner loop,
    // for the record
    run_loop(1'b0, 1'b0, 1.8, 1.5, "wide centre, no dither");
    run_loop(1'b1, 1'b1, 1.8, 1.5, "wide centre, dither and sigma-delta");

    summary("tb_dither_loop");
  end

endmodule
