// Unit bench of track_shift: whole and spread shifts, the glide law, its end and the hold
`timescale 1ns/1ps

module tb_track_shift;

  logic clk = 1'b0, rst_n = 1'b1, active = 1'b1, step = 1'b0, up = 1'b0, quiet = 1'b0;
  logic [8:0] spacing = 9'd125;
  logic nudge, quiet_step, gliding;
  logic signed [31:0] shift, pending;

  track_shift dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  localparam real CODE = 1048576.0;
  localparam real KEEP = 1.0 - 1.0 / 1024.0;  // share left each cycle

  // shift given to the integrator so far, in codes
  real moved = 0.0;
  int nudges = 0;
  always @(posedge clk)
    if (rst_n === 1'b1 && nudge === 1'b1) begin
      moved += real'(shift) / CODE;
      nudges++;
    end

  // one step pulse, then the edge after it
  task automatic take_step(input logic direction, input logic in_lock);
    @(posedge clk) #1;
    up = direction;
    quiet = in_lock;
    step = 1'b1;
    @(posedge clk) #1;
    step = 1'b0;
    quiet = 1'b0;
  endtask

  function automatic bit close(input real value, input real target, input real tolerance);
    return value > target - tolerance && value < target + tolerance;
  endfunction

  int cycles;
  real left;

  initial begin
    #1 rst_n = 1'b0;
    #1 check(nudge === 1'b0 && shift === '0 && pending === '0 && quiet_step === 1'b0 && gliding === 1'b0,
             "reset: no shift, nothing pending");
    #20 rst_n = 1'b1;
    repeat (2) @(posedge clk) #1;

    // whole steps, both directions, the cycle after the step
    take_step(1'b1, 1'b0);
    check(nudge === 1'b1 && shift == -(32'sd125 <<< 20) && quiet_step === 1'b0, "whole step up: -125 codes at once");
    @(posedge clk) #1;
    check(nudge === 1'b0 && pending === '0 && gliding === 1'b0, "nothing left after a whole step");
    spacing = 9'd60;
    take_step(1'b0, 1'b0);
    check(shift == (32'sd60 <<< 20) && quiet_step === 1'b0, "whole step down: +60 codes at once");
    @(posedge clk) #1;
    spacing = 9'd125;

    // a quiet step up: the first share, the flags, then the glide
    moved = 0.0;
    nudges = 0;
    take_step(1'b1, 1'b1);
    check(quiet_step === 1'b1 && shift == -32'sd128000, "quiet step up: first share 1/1024 of 125 codes");
    @(posedge clk) #1;
    check(quiet_step === 1'b0 && gliding === 1'b1, "quiet_step lasts one cycle, the glide holds");
    cycles = 1;
    while (gliding === 1'b1 && cycles < 20000) begin
      if (cycles == 1024) begin
        left = 1.0 + moved / 125.0;
        $display("after 1024 cycles %0.4f of the step is left (law %0.4f)", left, $exp(-1.0));
        check(close(left, $exp(-1.0), 0.004), "one time constant in 1024 cycles");
      end
      @(posedge clk) #1;
      cycles++;
    end
    $display("glide hold %0d cycles, %0.3f codes moved", cycles, moved);
    check(cycles >= 3505 && cycles <= 3545, "hold ends with under 4 codes left, about 3525 cycles");
    check(close(-moved, 125.0 - 4.0, 0.02), "121 codes moved when the hold ends");
    while (pending !== '0 && cycles < 60000) begin
      @(posedge clk) #1;
      cycles++;
    end
    @(posedge clk) #1;
    $display("glide ends after %0d cycles", cycles);
    check(pending === '0 && nudge === 1'b0, "the glide ends at exactly zero");
    check(moved == -125.0, "exactly 125 codes moved in all");
    // The law reaches 1024 LSBs (where the rest goes in whole) after about
    // 12040 cycles, and the truncated shares of the last few thousand LSBs
    // take a little longer.
    check(cycles >= 12000 && cycles <= 13500, "glide ends 12000 to 13500 cycles after the step");

    // a quiet step down of another size follows the law on its own scale
    spacing = 9'd60;
    moved = 0.0;
    take_step(1'b0, 1'b1);
    repeat (999) @(posedge clk);
    #1 left = 1.0 - moved / 60.0;
    check(close(left, KEEP ** 999, 0.002), $sformatf("quiet step down of 60: %0.4f left after 1000 cycles", left));

    // a loop that stops running takes the rest at once
    active = 1'b0;
    #1 check(shift == pending && nudge === 1'b1, "inactive: the whole rest is due");
    @(posedge clk) #1;
    check(pending === '0 && gliding === 1'b0, "nothing left once the loop stopped");
    check(close(moved, 60.0, 1.0e-6), "the whole 60 codes moved");
    active = 1'b1;
    @(posedge clk) #1;

    // a step while gliding adds to what is left, and a step with the loop
    // stopped is whole
    spacing = 9'd125;
    moved = 0.0;
    take_step(1'b1, 1'b1);
    repeat (200) @(posedge clk);
    take_step(1'b1, 1'b1);
    @(posedge clk) #1;
    left = real'(pending) / CODE;
    check(close(moved + left, -250.0, 1.0e-6), "two quiet steps add up to 250 codes");
    active = 1'b0;
    @(posedge clk) #1;
    check(close(moved, -250.0, 1.0e-6) && pending === '0, "stopping flushes both");
    active = 1'b1;
    take_step(1'b0, 1'b1);
    active = 1'b0;
    #1 check(shift == (32'sd125 <<< 20) && quiet_step === 1'b1, "a quiet step as the loop stops is taken whole");
    @(posedge clk) #1;
    active = 1'b1;

    summary("tb_track_shift");
  end

endmodule
