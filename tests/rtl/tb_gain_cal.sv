// Unit bench of gain_cal: c, the interpolated preset and a dead fine DAC
`timescale 1ns/1ps

module tb_gain_cal;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, cancel = 1'b0, ready = 1'b1;
  logic [3:0] ratio = 4'd10;
  logic [11:0] edges = '0, count_low, count_high;
  logic [7:0] fine;
  logic [15:0] c_cal;
  logic signed [10:0] preset;
  logic valid, done;

  gain_cal dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // Divided edges at N = 5 in 512ths of an edge per cycle, linear in the fine
  // code from n_low at 0 to n_high at 255, so each 512-cycle window counts
  // exactly n_low or n_high.
  int n_low, n_high, phase = 0;

  always @(posedge clk) begin
    phase += n_low + (n_high - n_low) * int'(fine) / 255;
    edges <= edges + 12'(phase / 512);
    phase = phase % 512;
  end

  `include "start_and_wait.svh"

  task automatic calibrate(input int low, input int high, input int n);
    n_low = low;
    n_high = high;
    ratio = 4'(n);
    start_and_wait(5000);
  endtask

  // round((N*512 - 5*n0) * 255 / (5*D)), halves away from zero
  function automatic int expected_preset(input int low, input int high, input int n);
    real exact;
    exact = real'(n * 512 - 5 * low) * 255.0 / real'(5 * (high - low));
    return exact < 0.0 ? -int'($floor(-exact + 0.5)) : int'($floor(exact + 0.5));
  endfunction

  function automatic int expected_c(input int low, input int high);
    return int'($floor(real'(high - low) * 65536.0 / 255.0 + 0.5));
  endfunction

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(!$isunknown(c_cal) && !$isunknown(preset) && valid === 1'b0 && done === 1'b0, "outputs known in reset");
    #20 rst_n = 1'b1;

    // design DCO at 1.0 GHz: 73 counts over the fine range, c near 18790
    calibrate(1000, 1073, 10);
    check(count_low == 12'd1000 && count_high == 12'd1073, "both windows count exactly");
    check(c_cal == 16'(expected_c(1000, 1073)) && c_cal == 16'd18761, "c = 73 * 65536 / 255");
    check(preset == 11'(expected_preset(1000, 1073, 10)) && preset == 11'sd84, "preset 84 at N = 10");
    check(valid === 1'b1, "valid with a working fine DAC");
    check(cycles <= 2 * (16 + 512) + 40, $sformatf("calibration takes %0d cycles", cycles));

    // target below fine 0 and above fine 255
    calibrate(1040, 1113, 10);
    check(preset == -11'sd56, "negative preset for a target below the band");
    calibrate(950, 1023, 10);
    check(preset == 11'(expected_preset(950, 1023, 10)) && preset > 11'sd255, "preset above 255 for a target above the band");

    // N = 5 and a steeper fine law over 128 counts (the +1 term of c)
    calibrate(480, 553, 5);
    check(preset == 11'sd112, "preset 112 at N = 5");
    calibrate(440, 700, 5);
    check(expected_c(440, 700) > 65535 && c_cal == 16'hFFFF, "c with a spread of 260 counts saturates");
    calibrate(500, 628, 7);
    check(c_cal == 16'(expected_c(500, 628)) && preset == 11'(expected_preset(500, 628, 7)), "spread of 128 and N = 7");

    // fine gain 2.5 times the design value, as near 500 MHz at ff
    calibrate(450, 633, 5);
    check(c_cal == 16'(expected_c(450, 633)) && c_cal == 16'd47032 && valid === 1'b1,
          "c = 47032 for 2.5 times the design gain");
    check(preset == 11'(expected_preset(450, 633, 5)) && preset == 11'sd86, "preset 86 at 2.5 times the design gain");

    // a fine DAC that does nothing, or runs backwards
    calibrate(1000, 1000, 10);
    check(valid === 1'b0 && c_cal == 16'd0, "dead fine DAC gives no gain and no preset");
    calibrate(1073, 1000, 10);
    check(valid === 1'b0 && c_cal == 16'd0, "reversed fine DAC gives no gain and no preset");

    // far outside the band clamps instead of wrapping
    calibrate(100, 101, 10);
    check(preset == 11'sd1023, "huge positive preset clamps to 1023");
    calibrate(3000, 3001, 5);
    check(preset == -11'sd1024, "huge negative preset clamps to -1024");

    summary("tb_gain_cal");
  end

endmodule
