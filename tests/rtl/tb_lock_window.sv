// Lock window of +-2 steps on the dither-corrected error: pi_filter's decode,
// the reference dither and lock_detect against a TDC held at a steady offset
`timescale 1ns/1ps

module tb_lock_window;

  logic clk = 1'b0, rst_n = 1'b1, div = 1'b0;
  logic sign = 1'b0;
  logic [15:0] q = '0;
  logic [2:0] dth;
  logic [7:0] fine;
  logic [4:0] count;
  logic signed [9:0] corrected;
  logic [27:0] integrator;
  logic rail, boost, lock;
  bit dither_on = 1'b1;

  dither u_dither (.clk, .rst_n, .enable(dither_on), .dth);

  // The filter only decodes here: with zero gains the integrator stays mid-range.
  pi_filter u_pi_filter (
    .clk, .rst_n, .enable(1'b1), .load(1'b0), .gear(1'b0), .preset(28'd128 << 20), .kp(20'd0), .ki(20'd0),
    .sign, .q, .dth, .sd_enable(1'b0), .nudge(1'b0), .nudge_shift(32'sd0), .fine, .count, .corrected, .rail,
    .boost, .state(integrator)
  );

  lock_detect u_lock_detect (.clk, .rst_n, .enable(1'b1), .div, .count, .corrected, .rail, .lock);

  always #5 clk = ~clk;

  `include "check.svh"

  // one divided edge a cycle, just after the rising edge of ref
  always @(posedge clk) begin
    #0.02 div = 1'b1;
    #2 div = 1'b0;
  end

  // TDC at a steady offset (steps, positive when div is late). The dither
  // delays ref by dth/8 step, so the TDC reads the offset less dth/8, and the
  // mid-rise code is k = floor(|reading|) with the sign of the reading.
  real offset_steps = 0.0;
  real reading;
  int k;

  always @(posedge clk) begin
    reading = offset_steps - dth / 8.0;
    k = $floor(reading < 0.0 ? -reading : reading);
    if (k > 16)
      k = 16;
    #1;
    sign = reading >= 0.0;
    q = 16'((32'd1 << k) - 1);
  end

  bit lock_seen;
  always @(posedge clk)
    if (lock === 1'b1)
      lock_seen = 1'b1;

  // a fresh count from reset at each offset
  task automatic hold(input real steps, input int cycles);
    @(negedge clk);
    rst_n = 1'b0;
    offset_steps = steps;
    #1 rst_n = 1'b1;
    lock_seen = 1'b0;
    repeat (cycles) @(posedge clk);
  endtask

  initial begin
    // Inside: every cycle reads within 2 steps for any dither code, so lock
    // comes after 64 cycles.
    hold(1.5, 100);
    check(lock_seen, "lock at +1.5 steps with the dither on");
    hold(-1.5, 100);
    check(lock_seen, "lock at -1.5 steps with the dither on");
    hold(0.2, 100);
    check(lock_seen, "lock at +0.2 steps with the dither on");

    // Outside: the raw count reads k = 2 at +2.5 and +2.9 steps for most
    // dither codes, which a rule on k alone would take as lock.
    hold(2.5, 2000);
    check(!lock_seen, "no lock at +2.5 steps with the dither on");
    hold(-2.5, 2000);
    check(!lock_seen, "no lock at -2.5 steps with the dither on");
    hold(2.9, 2000);
    check(!lock_seen, "no lock at +2.9 steps with the dither on");
    hold(-2.9, 2000);
    check(!lock_seen, "no lock at -2.9 steps with the dither on");

    // without dither the window is k <= 1, so +-1.9 steps lock and +-2.1 do not
    dither_on = 1'b0;
    hold(1.9, 100);
    check(lock_seen, "lock at +1.9 steps without dither");
    hold(-1.9, 100);
    check(lock_seen, "lock at -1.9 steps without dither");
    hold(2.1, 2000);
    check(!lock_seen, "no lock at +2.1 steps without dither");
    hold(-2.1, 2000);
    check(!lock_seen, "no lock at -2.1 steps without dither");

    summary("tb_lock_window");
  end

endmodule
