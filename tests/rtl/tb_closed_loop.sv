// Closed-loop check of gain_norm and pi_filter around a discrete-time loop
`timescale 1ns/1ps

module tb_closed_loop;

  localparam real PHASE_STEP_PS = 300.0;
  localparam real DESIGN_OVERSHOOT_PCT = 10.0;  // whelk_loop_design, linear loop

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, enable = 1'b0, load = 1'b0, sign = 1'b0;
  logic [15:0] q = '0;
  logic [19:0] kp, ki;
  logic ready, cal_fail;
  logic [7:0] fine;
  logic [4:0] count;
  logic rail, boost;

  gain_norm u_gain_norm (
    .clk, .rst_n, .start, .ratio(4'd10), .r_cal(16'd3146), .c_cal(16'd9395),
    .kp, .ki, .ready, .cal_fail
  );

  pi_filter u_pi_filter (
    .clk, .rst_n, .enable, .load, .gear(1'b1), .preset(28'd100 << 20), .kp, .ki, .sign, .q,
    .dth(3'd0), .sd_enable(1'b0), .nudge(1'b0), .nudge_shift(32'sd0), .fine, .count, .rail, .boost
  );

  always #5 clk = ~clk;

  `include "check.svh"
  `include "discrete_loop.svh"

  // divided-edge time error (positive: divided clock late) and the TDC on it.
  // The code read here is the one that ran over the cycle just ended, since
  // the filter's new code lands after this block by nonblocking assignment.
  real error_ps = 0.0;
  int k;

  always @(posedge clk)
    if (closed) begin
      error_ps = error_ps - PS_PER_CODE * (real'(fine) - TARGET);
      k = int'($floor((error_ps < 0 ? -error_ps : error_ps) / STEP_PS));
      if (k > 16) k = 16;
      sign <= error_ps > 0.0;
      q <= 16'((17'(1) << k) - 1);
    end

  real lowest, widest;
  int last_outside, fine_low, fine_high;

  task automatic watch(input int cycles, input int from);
    lowest = 1.0e9;
    widest = 0.0;
    last_outside = 0;
    fine_low = 255;
    fine_high = 0;
    for (int i = 1; i <= cycles; i++) begin
      @(posedge clk) #1;
      if (error_ps < lowest) lowest = error_ps;
      if ((error_ps > STEP_PS || error_ps < -STEP_PS)) last_outside = i;
      if (i > from) begin
        if (error_ps > widest) widest = error_ps;
        if (-error_ps > widest) widest = -error_ps;
        if (fine < fine_low) fine_low = fine;
        if (fine > fine_high) fine_high = fine;
      end
    end
  endtask

  real overshoot;

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    @(posedge clk) #1 start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
    wait (ready === 1'b1);
    check(!cal_fail && kp == 20'd32634 && ki == 20'd7180, "design gains at N = 10");

    // release with the gear shift and pull in the 0.37 code offset
    release_loop();
    watch(600, 300);
    $display("after release: |error| <= %0.1f ps, fine %0d..%0d", widest, fine_low, fine_high);
    check(widest <= STEP_PS, "no limit cycle wider than one step after release");
    check(!boost, "gear off");

    // 300 ps phase step
    error_ps = error_ps + PHASE_STEP_PS;
    watch(800, 500);
    overshoot = -100.0 * lowest / PHASE_STEP_PS;
    $display("phase step: overshoot %0.1f %% (design %0.1f %%), within one step after %0d ns",
             overshoot, DESIGN_OVERSHOOT_PCT, last_outside * 10);
    $display("settled: |error| <= %0.1f ps, fine %0d..%0d", widest, fine_low, fine_high);

    // Half a step of quantization on a 300 ps step moves the overshoot by
    // about 5 points, so we allow that much either way.
    check(overshoot > DESIGN_OVERSHOOT_PCT - 5.0 && overshoot < DESIGN_OVERSHOOT_PCT + 5.0,
          "overshoot near the design value");
    check(last_outside * 10 <= 1500, "within one step in 1.5 us");
    check(widest <= STEP_PS, "no limit cycle wider than one step after the step");
    check(fine_high - fine_low <= 2, "fine code dithers by at most 2");

    summary("tb_closed_loop");
  end

endmodule
