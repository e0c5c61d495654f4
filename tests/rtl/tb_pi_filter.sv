// Unit bench of pi_filter: mid-rise decode, gear shift, saturation, hold
`timescale 1ns/1ps

module tb_pi_filter;

  logic clk = 1'b0, rst_n = 1'b1, enable = 1'b0, load = 1'b0, gear = 1'b1, sign = 1'b0;
  logic [27:0] preset = 28'd128 << 20;
  logic [19:0] kp = '0, ki = '0;
  logic [15:0] q = '0;
  logic [2:0] dth = '0;
  logic sd_enable = 1'b0, nudge = 1'b0;
  logic signed [9:0] nudge_codes = '0;
  logic [7:0] fine;
  logic [4:0] count;
  logic rail, boost;

  pi_filter dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  function automatic logic [15:0] thermometer(input int k);
    return 16'((17'(1) << k) - 1);
  endfunction

  // word changes mid-cycle, so the falling edge captures it and the next
  // rising edge acts on it
  task automatic apply(input bit s, input logic [15:0] word);
    sign = s;
    q = word;
    @(posedge clk) #1;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(fine === 8'd128 && count === 5'd0 && rail === 1'b0 && boost === 1'b0,
          "outputs known in reset");
    #20 rst_n = 1'b1;

    // load with gear shift: Kp x4, so Kp = 0.25 acts as 1.0
    kp = 20'd16384;
    @(posedge clk) #2 load = 1'b1;
    @(posedge clk) #2 load = 1'b0;
    enable = 1'b1;
    check(boost === 1'b1 && fine === 8'd128, "load sets preset and gear");

    // k = 0 on both signs reads +1 and -1, never 0
    apply(1'b1, thermometer(0));
    check(fine === 8'd129, "k = 0, sign 1 gives e = +1");
    apply(1'b0, thermometer(0));
    check(fine === 8'd127, "k = 0, sign 0 gives e = -1");
    apply(1'b1, thermometer(16));
    check(fine === 8'd161, "k = 16, sign 1 gives e = +33");
    apply(1'b0, thermometer(16));
    check(fine === 8'd95, "k = 16, sign 0 gives e = -33");
    apply(1'b1, thermometer(5));
    check(fine === 8'd139 && count === 5'd5, "k = 5, sign 1 gives e = +11");

    // a bubble still counts the ones
    apply(1'b0, 16'b0000_0000_0111_1011);
    check(count === 5'd6 && fine === 8'd115, "bubble word counts 6 ones");

    // gear shift lasts 60 updates in all (6 used above)
    repeat (53) apply(1'b1, thermometer(0));
    check(boost === 1'b1, "gear still on after 59 updates");
    apply(1'b1, thermometer(0));
    check(boost === 1'b0, "gear off after 60 updates");
    apply(1'b1, thermometer(16));
    check(fine === 8'd136, "normal Kp after the gear: 128 + round(0.25*33)");
    apply(1'b0, thermometer(1));
    check(fine === 8'd127, "normal Kp: 128 + round(-0.75)");

    // integrator ramps, saturates at 255 without wrapping, flags the rail
    kp = '0;
    ki = 20'd262144;  // 0.25
    repeat (30) apply(1'b1, thermometer(16));
    check(fine === 8'd255 && rail === 1'b1, "integrator saturates high");
    apply(1'b1, thermometer(16));
    check(fine === 8'd255, "no wrap past 255");
    apply(1'b0, thermometer(0));
    check(fine === 8'd255 && rail === 1'b0, "leaves the rail by 0.25");
    repeat (40) apply(1'b0, thermometer(16));
    check(fine === 8'd0 && rail === 1'b1, "integrator saturates low");
    apply(1'b0, thermometer(16));
    check(fine === 8'd0, "no wrap below 0");

    // proportional clamp at the code ends
    ki = '0;
    kp = 20'd655360;  // 10.0
    apply(1'b1, thermometer(0));
    check(fine === 8'd10, "Kp 10 from the bottom rail");
    apply(1'b1, thermometer(16));
    check(fine === 8'd255, "proportional path clamps at 255");

    // hold when disabled
    enable = 1'b0;
    apply(1'b0, thermometer(16));
    check(fine === 8'd255, "fine holds while disabled");

    // restore a stored state without the gear: fraction kept, code rounded
    kp = 20'd65536;  // 1.0
    ki = 20'd0;
    gear = 1'b0;
    preset = (28'd140 << 20) + 28'd600000;  // 140.57
    @(posedge clk) #2 load = 1'b1;
    @(posedge clk) #2 load = 1'b0;
    enable = 1'b1;
    check(fine === 8'd141 && boost === 1'b0, "load without gear rounds 140.57 up, gear off");
    apply(1'b1, thermometer(0));
    check(fine === 8'd142, "normal Kp right after a load without gear");
    apply(1'b0, thermometer(0));
    check(fine === 8'd140, "fraction kept: 140.57 - 1 rounds to 140");

    // a preset over the top code loads the rail
    enable = 1'b0;
    preset = 28'hFFFFFFF;
    @(posedge clk) #2 load = 1'b1;
    @(posedge clk) #2 load = 1'b0;
    check(fine === 8'd255 && rail === 1'b1, "oversized preset clamps at 255");

    summary("tb_pi_filter");
  end

endmodule
