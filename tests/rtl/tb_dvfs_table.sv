// Unit bench of dvfs_table: re-centring at the window edges and coarse limits, saturation, clear, reads
`timescale 1ns/1ps

module tb_dvfs_table;

  localparam logic [27:0] CODE = 28'd1 << 20;  // one fine code, UQ8.20

  logic clk = 1'b0, rst_n = 1'b1, write = 1'b0, clear = 1'b0;
  logic [2:0] wpoint = '0, rpoint = '0;
  logic [4:0] wcoarse = '0;
  logic [27:0] wacc = '0;
  logic [19:0] wkp = '0, wki = '0;
  logic [8:0] spacing = 9'd117;
  logic [4:0] rcoarse;
  logic [27:0] racc;
  logic [19:0] rkp, rki;
  logic rvalid;

  dvfs_table dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  task automatic store(input int point, input int coarse, input logic [27:0] acc,
                       input logic [19:0] kp = 20'd16317, input logic [19:0] ki = 20'd3590);
    wpoint = 3'(point);
    wcoarse = 5'(coarse);
    wacc = acc;
    wkp = kp;
    wki = ki;
    write = 1'b1;
    @(posedge clk) #1 write = 1'b0;
  endtask

  // store at point 2 and read it back
  task automatic expect_entry(input int coarse, input logic [27:0] acc, input int want_coarse,
                              input logic [27:0] want_acc, input string what);
    store(2, coarse, acc);
    rpoint = 3'd2;
    #1;
    check(rvalid === 1'b1 && rcoarse === 5'(want_coarse) && racc === want_acc,
          $sformatf("%s: stored coarse %0d acc %0d.%06d", what, rcoarse, racc >> 20,
                    ((racc & 28'hFFFFF) * 1000000) >> 20));
  endtask

  // a fraction that must survive the shift
  localparam logic [27:0] FRACTION = 28'd300000;

  initial begin
    #1 rst_n = 1'b0;
    #1;
    for (int p = 0; p < 8; p++) begin
      rpoint = 3'(p);
      #1 check(rvalid === 1'b0 && rcoarse === '0 && racc === '0 && rkp === '0 && rki === '0,
               $sformatf("point %0d empty and known in reset", p));
    end
    #20 rst_n = 1'b1;
    @(posedge clk) #1;

    // inside the window as given, outside it one band over
    expect_entry(10, 32 * CODE + FRACTION, 9, 149 * CODE + FRACTION, "fine 32, coarse 10");
    expect_entry(10, 63 * CODE + 28'hFFFFF, 9, 180 * CODE + 28'hFFFFF, "fine 63.999999");
    expect_entry(10, 64 * CODE, 10, 64 * CODE, "fine 64.0");
    expect_entry(10, 128 * CODE + FRACTION, 10, 128 * CODE + FRACTION, "fine 128");
    expect_entry(10, 192 * CODE + 28'hFFFFF, 10, 192 * CODE + 28'hFFFFF, "fine 192.999999");
    expect_entry(10, 193 * CODE, 11, 76 * CODE, "fine 193.0");
    expect_entry(10, 224 * CODE + FRACTION, 11, 107 * CODE + FRACTION, "fine 224, coarse 10");

    // coarse limits
    expect_entry(31, 224 * CODE, 31, 224 * CODE, "fine 224 at coarse 31");
    expect_entry(0, 32 * CODE, 0, 32 * CODE, "fine 32 at coarse 0");
    expect_entry(0, 224 * CODE, 1, 107 * CODE, "fine 224 at coarse 0");
    expect_entry(31, 32 * CODE, 30, 149 * CODE, "fine 32 at coarse 31");
    expect_entry(30, 255 * CODE, 31, 138 * CODE, "fine 255 at coarse 30");
    expect_entry(1, 28'd0, 0, 117 * CODE, "fine 0 at coarse 1");

    // another spacing, and saturation of the shifted state
    spacing = 9'd90;
    expect_entry(10, 224 * CODE, 11, 134 * CODE, "fine 224, spacing 90");
    expect_entry(10, 32 * CODE, 9, 122 * CODE, "fine 32, spacing 90");
    spacing = 9'd300;
    expect_entry(10, 200 * CODE + FRACTION, 11, 28'd0, "fine 200 - 300 saturates at 0");
    expect_entry(10, 10 * CODE + FRACTION, 9, 255 * CODE, "fine 10 + 300 saturates at 255");
    spacing = 9'd117;

    // every point keeps its own entry
    for (int p = 0; p < 6; p++)
      store(p, p + 3, (100 + p) * CODE + FRACTION, 20'(1000 * p + 1), 20'(77 * p + 5));
    for (int p = 0; p < 6; p++) begin
      rpoint = 3'(p);
      #1 check(rvalid === 1'b1 && rcoarse === 5'(p + 3) && racc === (100 + p) * CODE + FRACTION
               && rkp === 20'(1000 * p + 1) && rki === 20'(77 * p + 5), $sformatf("point %0d read back", p));
    end

    // points 6 and 7 do not exist
    store(6, 5, 100 * CODE);
    store(7, 5, 100 * CODE);
    for (int p = 6; p < 8; p++) begin
      rpoint = 3'(p);
      #1 check(rvalid === 1'b0 && rcoarse === '0 && racc === '0, $sformatf("point %0d reads empty", p));
    end
    for (int p = 0; p < 6; p++) begin
      rpoint = 3'(p);
      #1 check(rcoarse === 5'(p + 3), $sformatf("point %0d untouched by writes to 6 and 7", p));
    end

    // reads follow rpoint without a clock edge
    @(negedge clk);
    rpoint = 3'd1;
    #1 check(rcoarse === 5'd4, "read of point 1 between edges");
    rpoint = 3'd4;
    #1 check(rcoarse === 5'd7 && clk === 1'b0, "read of point 4 between edges");

    // clear drops every valid bit, a write in the same cycle lands
    @(posedge clk) #1;
    clear = 1'b1;
    @(posedge clk) #1 clear = 1'b0;
    for (int p = 0; p < 6; p++) begin
      rpoint = 3'(p);
      #1 check(rvalid === 1'b0, $sformatf("point %0d invalid after clear", p));
    end
    store(0, 12, 128 * CODE);
    store(3, 12, 128 * CODE);
    clear = 1'b1;
    store(3, 14, 150 * CODE);
    clear = 1'b0;
    rpoint = 3'd0;
    #1 check(rvalid === 1'b0, "clear with a write: other points dropped");
    rpoint = 3'd3;
    #1 check(rvalid === 1'b1 && rcoarse === 5'd14 && racc === 150 * CODE, "clear with a write: the write lands");

    summary("tb_dvfs_table");
  end

endmodule
