// Unit bench of pi_filter: decode, dither subtraction, gear shift, saturation, sigma-delta, nudge
`timescale 1ns/1ps

module tb_pi_filter;

  logic clk = 1'b0, rst_n = 1'b1, enable = 1'b0, load = 1'b0, gear = 1'b1, sign = 1'b0;
  logic [27:0] preset = 28'd128 << 20;
  logic [19:0] kp = '0, ki = '0;
  logic [15:0] q = '0;
  logic [2:0] dth, dth_bench = '0, dth_live;
  logic dither_on = 1'b0, use_lfsr = 1'b0;
  logic sd_enable = 1'b0, nudge = 1'b0;
  logic signed [31:0] nudge_shift = '0;
  logic [7:0] fine;
  logic [4:0] count;
  logic count_sign;
  logic signed [9:0] corrected;
  logic rail, boost;
  logic [27:0] integrator;

  pi_filter dut (.*, .state(integrator));

  dither u_dither (.clk, .rst_n, .enable(dither_on), .dth(dth_live));
  assign dth = use_lfsr ? dth_live : dth_bench;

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

  task automatic apply_dithered(input bit s, input int k, input int d);
    dth_bench = 3'(d);
    apply(s, thermometer(k));
  endtask

  // one-cycle load and nudge pulses
  task automatic load_preset;
    @(posedge clk) #2 load = 1'b1;
    @(posedge clk) #2 load = 1'b0;
  endtask

  task automatic nudge_by(input logic signed [31:0] codes);
    nudge_fraction(codes <<< 20);
  endtask

  task automatic nudge_fraction(input logic signed [31:0] shift);
    nudge_shift = shift;
    nudge = 1'b1;
    @(posedge clk) #1 nudge = 1'b0;
  endtask

  task automatic restore(input logic [27:0] state);
    enable = 1'b0;
    gear = 1'b0;
    preset = state;
    load_preset();
    check(integrator === state, "integrator output after a load");
    enable = 1'b1;
  endtask

  // TDC model for the dither alignment: a 32 ps step, the reference delayed
  // by 4 ps per dither LSB at the sampling edge, the word ready 1 ns later.
  // Each word's expected code is kept for the check one cycle on.
  localparam real STEP_PS = 32.0;
  real offset_ps = 0.0;
  bit tdc_on = 1'b0;
  int expected_code = -1, aligned_cycles = 0, misaligned_cycles = 0;
  longint code_sum = 0;
  int tdc_dither, tdc_k;
  real tdc_seen;
  bit tdc_sign;

  always @(posedge clk)
    if (tdc_on) begin
      tdc_dither = dth_live;
      tdc_seen = offset_ps - tdc_dither * STEP_PS / 8.0;
      tdc_k = int'($floor((tdc_seen < 0.0 ? -tdc_seen : tdc_seen) / STEP_PS));
      tdc_sign = tdc_seen > 0.0;
      #1;
      if (expected_code >= 0) begin
        if (fine == 8'(expected_code)) aligned_cycles++;
        else misaligned_cycles++;
        code_sum += fine;
      end
      if (tdc_k > 16) tdc_k = 16;
      sign = tdc_sign;
      q = thermometer(tdc_k);
      expected_code = 128 + (tdc_sign ? 4 * (2 * tdc_k + 1) : -4 * (2 * tdc_k + 1)) + tdc_dither;
    end

  // sigma-delta run: every code must be one of two neighbours, and the sum
  // must stay within one code of cycles * level
  task automatic sigma_delta_run(input logic [27:0] state, input real proportional, input int cycles,
                                 input string what);
    automatic real level = real'(state) / 1048576.0 + proportional;
    automatic int low = int'($floor(level));
    automatic real sum = 0.0;
    automatic bit adjacent = 1'b1;
    restore(state);
    repeat (cycles) begin
      @(posedge clk) #1;
      sum += fine;
      if (fine < low || fine > low + 1) adjacent = 1'b0;
    end
    check(adjacent, {what, ": codes stay on two neighbours"});
    check(sum - cycles * level < 1.0 && sum - cycles * level > -1.0,
          $sformatf("%s: mean %0.6f against %0.6f", what, sum / cycles, level));
  endtask

  bit alternates;
  logic [7:0] last_fine;

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(fine === 8'd128 && count === 5'd0 && rail === 1'b0 && boost === 1'b0,
          "outputs known in reset");
    #20 rst_n = 1'b1;

    // load with gear shift: Kp x4, so Kp = 0.25 acts as 1.0
    kp = 20'd16384;
    load_preset();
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
    load_preset();
    enable = 1'b1;
    check(fine === 8'd141 && boost === 1'b0, "load without gear rounds 140.57 up, gear off");
    apply(1'b1, thermometer(0));
    check(fine === 8'd142, "normal Kp right after a load without gear");
    apply(1'b0, thermometer(0));
    check(fine === 8'd140, "fraction kept: 140.57 - 1 rounds to 140");

    // a preset over the top code loads the rail
    enable = 1'b0;
    preset = 28'hFFFFFFF;
    load_preset();
    check(fine === 8'd255 && rail === 1'b1, "oversized preset clamps at 255");

    // dither subtraction through Kp = 4, so fine - 128 is e in eighth steps:
    // 4*sign*(2k+1) + dth
    kp = 20'd262144;
    ki = '0;
    restore(28'd128 << 20);
    apply_dithered(1'b1, 0, 0);
    check(fine === 8'd132, "dth 0 leaves e = +1/2 step");
    apply_dithered(1'b1, 0, 3);
    check(fine === 8'd135, "k = 0, sign 1, dth 3: +1/2 + 3/8 step");
    apply_dithered(1'b0, 0, 5);
    check(fine === 8'd129, "k = 0, sign 0, dth 5: -1/2 + 5/8 step");
    apply_dithered(1'b0, 2, 7);
    check(fine === 8'd115, "k = 2, sign 0, dth 7: -5/2 + 7/8 step");
    apply_dithered(1'b1, 5, 6);
    check(fine === 8'd178, "k = 5, sign 1, dth 6: +11/2 + 6/8 step");
    apply_dithered(1'b0, 0, 4);
    check(fine === 8'd128, "k = 0, sign 0, dth 4 reads zero");
    check(count === 5'd0, "count unchanged by the dither");

    // integral path: Ki = 0.5 per half step, so 8 words at +1/2 + 1/8 step
    // add 8 * 5/8 = 5 codes
    kp = '0;
    ki = 20'd524288;
    restore(28'd100 << 20);
    repeat (8) apply_dithered(1'b1, 0, 1);
    check(dut.acc === 28'd105 << 20 && fine === 8'd105, "integrator takes 5/8 a word with dth 1");
    repeat (8) apply_dithered(1'b0, 0, 4);
    check(dut.acc === 28'd105 << 20, "-1/2 + 4/8 step leaves the integrator");
    repeat (3) apply_dithered(1'b0, 1, 7);
    check(dut.acc === (28'd105 << 20) - 28'd1966080, "k = 1, sign 0, dth 7: 3 * (-3/2 + 7/8) step");
    dth_bench = '0;

    // words paired with the live dither of their own sampling edge
    kp = 20'd262144;
    ki = '0;
    restore(28'd128 << 20);
    use_lfsr = 1'b1;
    dither_on = 1'b1;
    offset_ps = 13.0;
    tdc_on = 1'b1;
    repeat (400) @(posedge clk);
    tdc_on = 1'b0;
    #2;
    check(aligned_cycles == 399 && misaligned_cycles == 0,
          $sformatf("%0d of 399 codes from their own dither", aligned_cycles));
    // The 8-level dither resolves 4 ps. 13 ps reads 14 ps on average.
    check((real'(code_sum) / 399.0 - 128.0) * 4.0 > 12.0 && (real'(code_sum) / 399.0 - 128.0) * 4.0 < 16.0,
          $sformatf("dithered mean %0.2f ps at 13 ps", (real'(code_sum) / 399.0 - 128.0) * 4.0));
    dither_on = 1'b0;
    use_lfsr = 1'b0;

    // sigma-delta on the integrator alone
    kp = '0;
    ki = '0;
    sd_enable = 1'b1;
    apply(1'b1, thermometer(0));
    sigma_delta_run((28'd100 << 20) + 28'd314573, 0.0, 1000, "100.3");
    sigma_delta_run((28'd7 << 20) + 28'd943718, 0.0, 1000, "7.9");
    sigma_delta_run((28'd254 << 20) + 28'd629146, 0.0, 1000, "254.6");
    sigma_delta_run(28'd52429, 0.0, 1000, "0.05");
    sigma_delta_run(28'd50 << 20, 0.0, 200, "50.0");
    sigma_delta_run(28'd255 << 20, 0.0, 200, "255.0");
    sigma_delta_run((28'd31 << 20) + 28'd1, 0.0, 1000, "31 + 1 LSB");

    // one half alternates every cycle
    restore((28'd100 << 20) + 28'd524288);
    @(posedge clk) #1;
    alternates = 1'b1;
    last_fine = fine;
    repeat (20) begin
      @(posedge clk) #1;
      if (fine == last_fine || (fine != 8'd100 && fine != 8'd101)) alternates = 1'b0;
      last_fine = fine;
    end
    check(alternates, "100.5 alternates 100 and 101");

    // proportional path included: 100.0 + 0.25 * (+1)
    kp = 20'd16384;
    sigma_delta_run(28'd100 << 20, 0.25, 1000, "100 + Kp*e = 100.25");
    kp = '0;

    // back to rounding
    sd_enable = 1'b0;
    restore((28'd100 << 20) + 28'd314573);
    repeat (4) apply(1'b1, thermometer(0));
    check(fine === 8'd100, "rounding again with sd_enable low");

    // nudge by whole codes, fraction kept
    restore((28'd150 << 20) + 28'd262144);
    nudge_by(-32'sd117);
    check(dut.acc === (28'd33 << 20) + 28'd262144 && fine === 8'd33, "nudge -117 from 150.25");
    @(posedge clk) #1;
    check(fine === 8'd33, "nudge acts once");
    nudge_by(32'sd117);
    check(dut.acc === (28'd150 << 20) + 28'd262144 && fine === 8'd150, "nudge +117 back to 150.25");

    // fractions of a code, both signs, as a spread band step gives them
    restore((28'd150 << 20) + 28'd262144);
    nudge_fraction(-32'sd786432);
    check(dut.acc === (28'd149 << 20) + 28'd524288 && fine === 8'd150, "nudge -0.75 from 150.25 to 149.5");
    nudge_fraction(32'sd2097152 + 32'sd1);
    check(dut.acc === (28'd151 << 20) + 28'd524289 && fine === 8'd152, "nudge +2 and one LSB to 151.5");
    nudge_fraction(-32'sd1);
    check(dut.acc === (28'd151 << 20) + 28'd524288 && fine === 8'd152, "nudge of one LSB down");
    restore((28'd150 << 20) + 28'd262144);

    // nudge together with an integral step
    ki = 20'd524288;
    sign = 1'b1;
    q = thermometer(0);
    @(negedge clk) #1;
    nudge_by(-32'sd117);
    check(dut.acc === (28'd33 << 20) + 28'd786432, "nudge and Ki*e in one update: 150.25 + 0.5 - 117");
    ki = '0;

    // saturation at both rails
    restore(28'd200 << 20);
    nudge_by(32'sd117);
    check(fine === 8'd255 && rail === 1'b1, "nudge saturates at 255");
    restore(28'd50 << 20);
    nudge_by(-32'sd117);
    check(fine === 8'd0 && rail === 1'b1, "nudge saturates at 0");

    // with the filter disabled the code still follows
    restore(28'd100 << 20);
    enable = 1'b0;
    nudge_by(32'sd40);
    check(fine === 8'd140 && dut.acc === 28'd140 << 20, "nudge while disabled");

    summary("tb_pi_filter");
  end

endmodule
