// Unit bench of band_search: binary and linear modes, exact count threshold
`timescale 1ns/1ps

module tb_band_search;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, cancel = 1'b0, ready = 1'b1, linear = 1'b0;
  logic [4:0] from = '0, coarse, band;
  logic [11:0] edges = '0, measured;
  logic done;

  band_search dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // Divided edges per reference cycle of each band, in 128ths, so that a
  // 128-cycle window counts exactly the table entry.
  int rate [32];
  int phase = 0;

  always @(posedge clk) begin
    phase += rate[coarse];
    edges <= edges + 12'(phase / 128);
    phase = phase % 128;
  end

  // law: count = first + slope * band
  task automatic set_law(input int first, input int slope);
    for (int b = 0; b < 32; b++)
      rate[b] = first + slope * b;
  endtask

  function automatic int expected_band();
    int best = 0;
    for (int b = 0; b < 32; b++)
      if (rate[b] <= 128)
        best = b;
    return best;
  endfunction

  int cycles, windows;

  task automatic search(input bit use_linear, input int start_band, output int result);
    @(posedge clk) #1;
    linear = use_linear;
    from = 5'(start_band);
    start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
    cycles = 1;
    windows = 0;
    while (done !== 1'b1 && cycles < 10000) begin
      @(posedge clk) #1;
      cycles++;
      if (dut.last)
        windows++;
    end
    result = int'(band);
  endtask

  int result;

  // one search on a law against the band it must give
  task automatic expect_band(input int first, input int slope, input bit use_linear, input int start_band,
                             input int band_wanted, input string what);
    set_law(first, slope);
    search(use_linear, start_band, result);
    check(result == band_wanted, what);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(!$isunknown(coarse) && !$isunknown(band) && done === 1'b0, "outputs known in reset");
    #20 rst_n = 1'b1;

    // target inside the range, five windows of 136 cycles
    set_law(70, 4);
    search(1'b0, 0, result);
    check(result == expected_band() && result == 14, "binary search finds band 14");
    check(coarse == 5'(result), "coarse left at the result");
    check(windows == 5 && cycles <= 5 * 136 + 2, "binary search takes five windows of 136 cycles");

    // a band that counts exactly 128 is kept, one that counts 129 is not
    expect_band(100, 2, 1'b0, 0, 14, "count of exactly 128 is kept");
    expect_band(101, 2, 1'b0, 0, 13, "count of 129 is rejected");

    // beyond both ends
    expect_band(130, 1, 1'b0, 0, 0, "every band too fast gives band 0");
    expect_band(10, 3, 1'b0, 0, 31, "every band too slow gives band 31");

    // every target over a 3-count law, binary and linear from both sides
    for (int first = 40; first <= 131; first += 7) begin
      set_law(first, 3);
      search(1'b0, 0, result);
      check(result == expected_band(), $sformatf("binary search, law from %0d", first));
      search(1'b1, 0, result);
      check(result == expected_band(), $sformatf("linear search up from 0, law from %0d", first));
      search(1'b1, 31, result);
      check(result == expected_band(), $sformatf("linear search down from 31, law from %0d", first));
    end

    // linear from the right band or its neighbours needs one or two windows
    set_law(70, 4);
    search(1'b1, 14, result);
    check(result == 14 && windows == 2, "linear from the right band: two windows");
    search(1'b1, 15, result);
    check(result == 14 && windows == 2, "linear from one band above: two windows");
    search(1'b1, 13, result);
    check(result == 14 && windows == 3, "linear from one band below: three windows");

    // linear at the ends
    expect_band(10, 3, 1'b1, 30, 31, "linear up stops at 31");
    expect_band(130, 1, 1'b1, 1, 0, "linear down stops at 0");

    summary("tb_band_search");
  end

endmodule
