// Unit bench of band_track: run lengths of 15 and 16, window edges, coarse limits, enable, spacing wider than the code
`timescale 1ns/1ps

module tb_band_track;

  logic clk = 1'b0, rst_n = 1'b1, enable = 1'b0;
  logic [7:0] fine = 8'd128;
  logic [4:0] coarse = 5'd16;
  logic [8:0] spacing = 9'd125;
  logic up, down;

  band_track dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // pulses counted once per cycle high, and no cycle with both
  int ups = 0, downs = 0, both = 0;
  always @(negedge clk) begin
    if (up === 1'b1) ups++;
    if (down === 1'b1) downs++;
    if (up === 1'b1 && down === 1'b1) both++;
  end

  // hold fine for a number of rising edges, then return to mid-range for a
  // few edges so any late pulse is counted
  task automatic run(input logic [7:0] code, input int cycles);
    ups = 0;
    downs = 0;
    fine = code;
    repeat (cycles) @(posedge clk);
    #1 fine = 8'd128;
    repeat (3) @(posedge clk);
    #1;
  endtask

  // After a break in a run: no pulse over the next 15 edges, a pulse on the
  // 16th, then fine back to mid-range
  task automatic run_after_break(input string quiet, input string pulse);
    ups = 0;
    repeat (15) @(posedge clk);
    #1 check(ups == 0 && up === 1'b0, quiet);
    @(posedge clk) #1;
    check(up === 1'b1, pulse);
    fine = 8'd128;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(up === 1'b0 && down === 1'b0, "outputs known and low in reset");
    #20 rst_n = 1'b1;
    @(posedge clk) #1 enable = 1'b1;

    // above the window
    run(8'd225, 15);
    check(ups == 0 && downs == 0, "15 cycles at 225: no pulse");
    run(8'd225, 16);
    check(ups == 1 && downs == 0, "16 cycles at 225: one up pulse");
    run(8'd255, 31);
    check(ups == 1, "31 cycles at 255: one pulse");
    run(8'd255, 32);
    check(ups == 2, "32 cycles at 255: the count restarts, two pulses");
    run(8'd224, 40);
    check(ups == 0, "224 is inside the window");

    // below the window
    run(8'd31, 15);
    check(ups == 0 && downs == 0, "15 cycles at 31: no pulse");
    run(8'd31, 16);
    check(downs == 1 && ups == 0, "16 cycles at 31: one down pulse");
    run(8'd0, 32);
    check(downs == 2, "32 cycles at 0: two pulses");
    run(8'd32, 40);
    check(downs == 0, "32 is inside the window");

    // pulse timing: high for exactly the cycle after the 16th edge
    fine = 8'd240;
    repeat (15) @(posedge clk);
    #1 check(up === 1'b0, "no pulse after the 15th edge");
    @(posedge clk) #1;
    check(up === 1'b1, "up right after the 16th edge");
    @(posedge clk) #1;
    check(up === 1'b0, "up lasts one cycle");
    fine = 8'd128;
    @(posedge clk) #1;

    // a single cycle inside the window restarts the count
    fine = 8'd240;
    repeat (10) @(posedge clk);
    #1 fine = 8'd200;
    @(posedge clk) #1 fine = 8'd240;
    run_after_break("break restarts the count: 15 after it give no pulse", "16 after the break give a pulse");
    @(posedge clk) #1;

    // coarse limits
    coarse = 5'd31;
    run(8'd250, 40);
    check(ups == 0, "no up at coarse 31");
    run(8'd10, 16);
    check(downs == 1, "down still works at coarse 31");
    coarse = 5'd0;
    run(8'd10, 40);
    check(downs == 0, "no down at coarse 0");
    run(8'd250, 16);
    check(ups == 1, "up still works at coarse 0");
    coarse = 5'd30;
    run(8'd250, 16);
    check(ups == 1, "up at coarse 30");
    coarse = 5'd1;
    run(8'd10, 16);
    check(downs == 1, "down at coarse 1");
    coarse = 5'd16;

    // disabled: no count, and dropping enable clears a partial count
    enable = 1'b0;
    run(8'd250, 40);
    check(ups == 0, "no pulse while disabled");
    fine = 8'd250;
    enable = 1'b1;
    repeat (10) @(posedge clk);
    #1 enable = 1'b0;
    @(posedge clk) #1 enable = 1'b1;
    run_after_break("a cycle disabled restarts the count", "16 enabled cycles after it give a pulse");
    repeat (3) @(posedge clk);

    // A spacing wider than the code's distance to the far end would rail the
    // shifted code, so no step is asked for.
    spacing = 9'd327;
    run(8'd250, 40);
    check(ups == 0, "no up when the shift of 327 codes would leave the range");
    run(8'd10, 40);
    check(downs == 0, "no down when the shift of 327 codes would leave the range");
    spacing = 9'd240;
    run(8'd240, 16);
    check(ups == 1, "up from 240 with a spacing of 240");
    run(8'd241, 16);
    check(ups == 1, "up from 241 with a spacing of 240");
    run(8'd15, 16);
    check(downs == 1, "down from 15 with a spacing of 240");
    run(8'd16, 40);
    check(downs == 0, "no down from 16 with a spacing of 240, which would give 256");
    spacing = 9'd125;

    check(both == 0, "up and down never together");
    summary("tb_band_track");
  end

endmodule
