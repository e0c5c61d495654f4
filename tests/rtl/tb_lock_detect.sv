// Unit bench of lock_detect: lock count, armed loss rule, missing divided edges
`timescale 1ns/1ps

module tb_lock_detect;

  logic clk = 1'b0, rst_n = 1'b1, enable = 1'b0, div = 1'b0, rail = 1'b0;
  logic [4:0] count = 5'd16;
  logic signed [9:0] corrected = 10'sd132;
  logic lock;

  lock_detect dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // divided clock: one edge a cycle near the rising edge of ref (at 10i+5),
  // optionally straddling it by +-15 ps, or two edges a cycle
  bit div_running = 1'b0, straddle = 1'b0, double_rate = 1'b0;
  real when;
  int index = 1;

  initial forever begin
    when = index * 10.0 + 5.0 + (straddle ? ((index % 2) ? 0.015 : -0.015) : 0.02);
    #(when - $realtime);
    if (div_running) begin
      div = 1'b1;
      #2 div = 1'b0;
      if (double_rate) begin
        #3 div = 1'b1;
        #2 div = 1'b0;
      end
    end
    index++;
  end

  // words change just after the falling edge, as pi_filter's capture does,
  // with the sign high and no dither
  task automatic words(input int cycles, input int k);
    repeat (cycles) begin
      @(negedge clk) #1;
      count = 5'(k);
      corrected = 10'(8 * k + 4);
    end
  endtask

  bit lock_seen, lock_dropped;
  always @(posedge clk) begin
    if (lock === 1'b1) lock_seen = 1'b1;
    if (lock !== 1'b1) lock_dropped = 1'b1;
  end

  localparam int NEAR = 1, FAR = 5, SATURATED = 16;

  // good words over which lock must never rise, or never fall
  task automatic never_locks(input int cycles, input string what);
    lock_seen = 1'b0;
    words(cycles, NEAR);
    check(!lock_seen, what);
  endtask

  task automatic never_drops(input int cycles, input string what);
    lock_dropped = 1'b0;
    words(cycles, NEAR);
    check(!lock_dropped, what);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(lock === 1'b0, "lock known in reset");
    #20 rst_n = 1'b1;
    enable = 1'b1;
    div_running = 1'b1;

    // 63 good cycles do not lock, 64 do
    words(10, SATURATED);
    lock_seen = 1'b0;
    words(63, NEAR);
    words(6, FAR);
    check(!lock_seen, "no lock after 63 good cycles");
    words(64, NEAR);
    words(6, FAR);
    check(lock === 1'b1, "lock after 64 good cycles");

    // loss after exactly 4 saturated cycles
    words(3, SATURATED);
    words(6, FAR);
    check(lock === 1'b1, "3 saturated cycles keep lock");
    words(4, SATURATED);
    words(6, FAR);
    check(lock === 1'b0, "4 saturated cycles drop lock");

    // the loss rule is armed only by lock, so saturation before lock is not counted
    words(3, SATURATED);
    words(64, NEAR);
    words(1, SATURATED);
    words(6, FAR);
    check(lock === 1'b1, "saturation before lock is not counted toward loss");

    // integrator at its rail
    @(posedge clk) #1 rail = 1'b1;
    @(posedge clk) #1 rail = 1'b0;
    words(3, NEAR);
    check(lock === 1'b0, "rail drops lock at once");

    // a stopped divider drops lock, and a held word never raises it
    words(64, NEAR);
    words(2, NEAR);
    check(lock === 1'b1, "relock before stopping the divider");
    div_running = 1'b0;
    words(7, NEAR);
    check(lock === 1'b0, "stopped divider drops lock with a good held word");
    never_locks(200, "held word with no divided edges never locks");

    // divided edges straddling the sampling edge still count once a cycle
    straddle = 1'b1;
    div_running = 1'b1;
    words(66, NEAR);
    check(lock === 1'b1, "lock with divided edges straddling ref");
    never_drops(200, "no false loss with edges straddling ref");

    // two edges a cycle read as missing edges
    straddle = 1'b0;
    double_rate = 1'b1;
    words(7, NEAR);
    check(lock === 1'b0, "divided clock at twice the rate drops lock");
    never_locks(100, "no lock at twice the rate");

    // disable clears it
    double_rate = 1'b0;
    words(70, NEAR);
    check(lock === 1'b1, "relock at the right rate");
    @(posedge clk) #1 enable = 1'b0;
    @(posedge clk) #1;
    check(lock === 1'b0, "disable clears lock");

    summary("tb_lock_detect");
  end

endmodule
