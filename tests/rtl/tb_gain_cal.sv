// Unit bench of gain_cal: chord and step counts, c, both presets, faults and cancel
`timescale 1ns/1ps

module tb_gain_cal;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, start_step = 1'b0, cancel = 1'b0, ready = 1'b1;
  logic [3:0] ratio = 4'd10;
  logic [11:0] edges = '0, count_low, count_high, step_count_low, step_count_high;
  logic signed [11:0] centre = '0;
  logic [7:0] fine, step_low;
  logic [15:0] c_cal;
  logic signed [10:0] chord_preset, preset;
  logic chord_valid, chord_done, valid, done;

  gain_cal dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // Fine law in divided edges at N = 5 over 512 cycles. The linear law runs
  // from n_zero at fine 0 to n_top at 255 with integer steps. The bowed law
  // follows the split DCO's sweep of band 8 at tt, 1.1 MHz a code near fine 0,
  // 0.5 near 100 and 0.36 near 255, as a slope that decays from 1.1 towards
  // 0.33 MHz a code over 66 codes, on top of base.
  bit  bowed = 1'b0;
  int  n_zero, n_top;
  real base;

  localparam real COUNTS_PER_MHZ = 1.024, GAIN_ZERO = 1.1, GAIN_FLOOR = 0.33, GAIN_CODES = 66.0;

  function automatic real bowed_gain(input real code);
    return COUNTS_PER_MHZ * (GAIN_FLOOR + (GAIN_ZERO - GAIN_FLOOR) * $exp(-code / GAIN_CODES));
  endfunction

  function automatic real bowed_counts(input real code);
    return base + COUNTS_PER_MHZ * (GAIN_FLOOR * code + (GAIN_ZERO - GAIN_FLOOR) * GAIN_CODES * (1.0 - $exp(-code / GAIN_CODES)));
  endfunction

  function automatic int rate(input int code);
    if (bowed)
      return int'($floor(bowed_counts(real'(code)) + 0.5));
    return n_zero + (n_top - n_zero) * code / 255;
  endfunction

  // The phase is kept in 512ths of an edge, so a 512-cycle window at one code
  // counts exactly rate(code), and a 128-cycle window a quarter of it to
  // within one edge.
  int phase = 0;

  always @(posedge clk) begin
    phase += rate(int'(fine));
    edges <= edges + 12'(phase / 512);
    phase = phase % 512;
  end

  // expected values
  function automatic int round_away(input real exact);
    return exact < 0.0 ? -int'($floor(-exact + 0.5)) : int'($floor(exact + 0.5));
  endfunction

  function automatic int clamp_preset(input int value);
    return value > 1023 ? 1023 : value < -1024 ? -1024 : value;
  endfunction

  function automatic int expected_chord(input int low, input int high, input int n);
    return clamp_preset(round_away(real'(n * 512 - 5 * low) * 255.0 / real'(5 * (high - low))));
  endfunction

  function automatic int expected_step_low(input int at);
    return at < 32 ? 0 : at > 223 ? 191 : at - 32;
  endfunction

  function automatic int expected_preset(input int from, input int n);
    int low, high;
    low = rate(from);
    high = rate(from + 64);
    return clamp_preset(from + clamp_preset(round_away(real'(n * 512 - 5 * low) * 64.0 / real'(5 * (high - low)))));
  endfunction

  function automatic int expected_c(input int from);
    int spread;
    spread = (rate(from + 64) - rate(from)) * 512;
    return spread > 65535 ? 65535 : spread;
  endfunction

  // start pulses and waits
  int cycles;

  task automatic pulse_and_wait(input bit step, input int limit);
    @(posedge clk) #1;
    if (step)
      start_step = 1'b1;
    else
      start = 1'b1;
    @(posedge clk) #1;
    start = 1'b0;
    start_step = 1'b0;
    cycles = 1;
    while ((step ? done : chord_done) !== 1'b1 && cycles < limit) begin
      @(posedge clk) #1;
      cycles++;
    end
  endtask

  task automatic chord(input int n);
    ratio = 4'(n);
    pulse_and_wait(1'b0, 1000);
  endtask

  task automatic step(input int at, input int n);
    ratio = 4'(n);
    centre = 12'(at);
    pulse_and_wait(1'b1, 3000);
  endtask

  task automatic linear(input int low, input int high);
    bowed = 1'b0;
    n_zero = low;
    n_top = high;
  endtask

  // chord, then the step about the chord preset, as without a band move
  task automatic calibrate(input int n);
    chord(n);
    step(int'(chord_preset), n);
  endtask

  // figures of the bowed case
  real target_code, local_gain, chord_gain, step_gain;

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(!$isunknown(c_cal) && !$isunknown(preset) && !$isunknown(chord_preset) && !$isunknown(step_low)
          && !$isunknown(step_count_low) && !$isunknown(step_count_high)
          && valid === 1'b0 && done === 1'b0 && chord_valid === 1'b0 && chord_done === 1'b0,
          "outputs known in reset");
    #20 rst_n = 1'b1;

    // design DCO at 1.0 GHz: 72 counts over the fine range, 0.28 MHz a code
    linear(1000, 1072);
    chord(10);
    check(count_low == 12'd1000 && count_high == 12'd1072, "chord windows count exactly, scaled to 512 cycles");
    check(chord_valid === 1'b1 && chord_preset == 11'(expected_chord(1000, 1072, 10)) && chord_preset == 11'sd85,
          "chord preset 85 at N = 10");
    check(cycles <= 2 * (16 + 128) + 40, $sformatf("chord takes %0d cycles", cycles));
    check(done === 1'b0 && valid === 1'b0, "the chord alone gives no c");
    step(85, 10);
    check(step_low == 8'd53 && step_count_low == 12'(rate(53)) && step_count_high == 12'(rate(117)),
          "step counts 512-cycle windows at 53 and 117");
    check(step_count_low == 12'd1014 && step_count_high == 12'd1033, "step counts 1014 and 1033");
    check(c_cal == 16'(expected_c(53)) && c_cal == 16'd9728, "c = 19 * 512 over the step");
    check(preset == 11'(expected_preset(53, 10)) && preset == 11'sd87, "step preset 87 at N = 10");
    check(valid === 1'b1 && chord_done === 1'b0, "valid step, no chord_done");
    check(cycles <= 2 * (16 + 512) + 40, $sformatf("step takes %0d cycles", cycles));
    check(count_low == 12'd1000 && count_high == 12'd1072 && chord_preset == 11'sd85, "the step keeps the chord's outputs");

    // N = 5 and N = 7, steeper laws
    linear(460, 588);
    calibrate(5);
    check(chord_preset == 11'(expected_chord(460, 588, 5)) && chord_preset == 11'sd104, "chord preset 104 at N = 5");
    check(step_low == 8'd72 && c_cal == 16'(expected_c(72)) && preset == 11'(expected_preset(72, 5)) && valid === 1'b1,
          "step at 72, c and preset at N = 5");
    linear(680, 780);
    calibrate(7);
    check(chord_preset == 11'(expected_chord(680, 780, 7)) && step_low == 8'(expected_step_low(int'(chord_preset))),
          "chord preset and step code at N = 7");
    check(c_cal == 16'(expected_c(int'(step_low))) && preset == 11'(expected_preset(int'(step_low), 7)) && valid === 1'b1,
          "c and step preset at N = 7");

    // fine gain twice the design and more: c saturates at a spread of 128
    linear(200, 840);
    calibrate(5);
    check(rate(int'(step_low) + 64) - rate(int'(step_low)) >= 128 && c_cal == 16'hFFFF && valid === 1'b1,
          "c saturates for 128 counts in 64 codes or more");
    check(preset == 11'(expected_preset(int'(step_low), 5)), "preset still interpolated with c saturated");

    // step clamped at both ends of the fine range
    linear(1000, 1072);
    step(10, 10);
    check(step_low == 8'd0 && step_count_low == 12'(rate(0)) && step_count_high == 12'(rate(64)), "centre 10 steps from 0 to 64");
    check(preset == 11'(expected_preset(0, 10)), "preset from the step at 0");
    step(-40, 10);
    check(step_low == 8'd0, "negative centre steps from 0");
    step(250, 10);
    check(step_low == 8'd191 && step_count_low == 12'(rate(191)) && step_count_high == 12'(rate(255)),
          "centre 250 steps from 191 to 255");
    check(preset == 11'(expected_preset(191, 10)), "preset from the step at 191");
    step(400, 10);
    check(step_low == 8'd191, "centre above the range steps from 191");
    step(32, 10);
    check(step_low == 8'd0, "centre 32 steps from 0");
    step(223, 10);
    check(step_low == 8'd191, "centre 223 steps from 191");

    // target below fine 0 and above fine 255, extrapolated
    linear(1040, 1112);
    calibrate(10);
    check(chord_preset == 11'(expected_chord(1040, 1112, 10)) && chord_preset == -11'sd57, "chord preset -57 below the band");
    check(step_low == 8'd0 && preset == 11'(expected_preset(0, 10)) && preset < 11'sd0 && valid === 1'b1,
          "negative step preset, valid, for a target below the band");
    linear(948, 1020);
    calibrate(10);
    check(chord_preset == 11'(expected_chord(948, 1020, 10)) && chord_preset > 11'sd255, "chord preset above the band");
    check(step_low == 8'd191 && preset == 11'(expected_preset(191, 10)) && preset > 11'sd255 && valid === 1'b1,
          "step preset above 255 for a target above the band");

    // far outside the band clamps instead of wrapping
    linear(100, 104);
    calibrate(10);
    check(chord_preset == 11'sd1023, "huge positive chord preset clamps to 1023");
    linear(100, 130);
    step(128, 10);
    check(preset == 11'sd1023, "huge positive step preset clamps to 1023");
    linear(3000, 3004);
    chord(5);
    check(chord_preset == -11'sd1024, "huge negative chord preset clamps to -1024");
    linear(3000, 3300);
    step(128, 5);
    check(preset == -11'sd1024 + 11'(step_low) && preset == 11'(expected_preset(96, 5)),
          "huge negative step offset clamps to -1024 before its lower code is added");

    // a fine DAC that does nothing, or runs backwards, in either phase
    linear(1000, 1000);
    chord(10);
    check(chord_done === 1'b1 && chord_valid === 1'b0 && chord_preset == 11'sd0, "dead fine DAC gives no chord preset");
    step(128, 10);
    check(done === 1'b1 && valid === 1'b0 && c_cal == 16'd0 && preset == 11'sd0, "dead fine DAC gives no c and no step preset");
    linear(1072, 1000);
    chord(10);
    check(chord_done === 1'b1 && chord_valid === 1'b0, "reversed fine DAC gives no chord preset");
    step(128, 10);
    check(done === 1'b1 && valid === 1'b0 && c_cal == 16'd0, "reversed fine DAC gives no c");

    // a DAC that works for the chord and is flat over the step
    linear(1000, 1072);
    calibrate(10);
    check(valid === 1'b1, "working DAC valid again");
    n_top = 1000;
    step(85, 10);
    check(valid === 1'b0 && c_cal == 16'd0, "a flat step fails after a good chord");

    // the windows wait for ready
    linear(1000, 1072);
    ready = 1'b0;
    step(85, 10);
    check(done !== 1'b1, "no step result while the band has not settled");
    ready = 1'b1;
    cycles = 0;
    while (done !== 1'b1 && cycles < 3000) begin
      @(posedge clk) #1;
      cycles++;
    end
    check(done === 1'b1 && step_count_low == 12'd1014 && step_count_high == 12'd1033, "step completes once ready rises");

    // cancel in either phase returns to idle without a result
    chord(10);
    @(posedge clk) #1 start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
    repeat (100) @(posedge clk);
    #1 cancel = 1'b1;
    @(posedge clk) #1 cancel = 1'b0;
    cycles = 0;
    while (chord_done !== 1'b1 && cycles < 1000) begin
      @(posedge clk) #1;
      cycles++;
    end
    check(chord_done !== 1'b1 && dut.state == dut.IDLE, "cancel during the chord gives no chord_done");
    centre = 12'sd85;
    @(posedge clk) #1 start_step = 1'b1;
    @(posedge clk) #1 start_step = 1'b0;
    repeat (700) @(posedge clk);
    #1 cancel = 1'b1;
    @(posedge clk) #1 cancel = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < 3000) begin
      @(posedge clk) #1;
      cycles++;
    end
    check(done !== 1'b1 && dut.state == dut.IDLE, "cancel during the step gives no done");
    calibrate(10);
    check(valid === 1'b1 && chord_preset == 11'sd85 && preset == 11'sd87 && c_cal == 16'd9728, "a fresh start after cancel");

    // Bowed DCO at N = 5, where the loop hits 512 counts at fine 190. The
    // step's c must come within 5 % of the local gain there, where the
    // chord's mean is 20 % or more off.
    bowed = 1'b1;
    target_code = 190.0;
    base = 0.0;
    base = 512.0 - bowed_counts(target_code);
    local_gain = bowed_gain(target_code);
    calibrate(5);
    chord_gain = real'(count_high - count_low) / 255.0;
    step_gain = real'(c_cal) / 32768.0;
    $display("bowed at 190: local %.3f, chord %.3f (%.1f%%), step from %0d %.3f (%.1f%%), chord preset %0d, step preset %0d",
             local_gain, chord_gain, 100.0 * (chord_gain / local_gain - 1.0), step_low, step_gain,
             100.0 * (step_gain / local_gain - 1.0), chord_preset, preset);
    check(valid === 1'b1 && step_gain > 0.95 * local_gain && step_gain < 1.05 * local_gain,
          "bowed: step c within 5 % of the local gain");
    check(chord_gain < 0.8 * local_gain || chord_gain > 1.2 * local_gain, "bowed: chord 20 % or more off the local gain");
    check(preset >= 11'sd189 && preset <= 11'sd191, "bowed: step preset within a code of the target");
    check(chord_preset > 11'sd200, "bowed: chord preset more than ten codes above the target");

    summary("tb_gain_cal");
  end

endmodule
