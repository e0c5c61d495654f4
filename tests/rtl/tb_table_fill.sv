// Table fill of whelk_ctrl on command, then moves from the filled table
`timescale 1ns/1fs

module tb_table_fill;

  `include "ctrl_bench.svh"

  localparam logic [15:0] FILL = 16'h0100;

  // while filling, the tile must see no clock and no lock
  bit filling = 1'b0;
  int opened = 0, flagged = 0, searches = 0, ratios_seen = 0;
  bit restart_only = 1'b0;

  always @(posedge clk_ref) begin
    if (filling && gate !== 1'b0) opened++;
    if (filling && lock !== 1'b0) flagged++;
    if (restart_only && dut.state == dut.SEARCH) searches++;
  end

  always @(posedge lock) if (filling) ratios_seen++;

  logic [15:0] value;
  int cycles;
  real dco_mhz;

  initial begin
    #2 rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    #1 rst_n = 1'b1;
    wait_lock(4400, cycles);
    check(lock === 1'b1 && ratio == 4'd10, "cold start locks at N = 10");

    // fill the other five points
    write_register(CONTROL, DITHER_ON | FILL | 16'd5);
    repeat (3) @(posedge clk_ref);
    filling = 1'b1;
    repeat (5) @(posedge clk_ref);
    read_register(STATUS, value);
    check(value[4] === 1'b1 && value[3] === 1'b1, "status shows the fill");
    cycles = 0;
    while (dut.filling !== 1'b0 && cycles < 30000) begin
      @(posedge clk_ref);
      cycles++;
    end
    filling = 1'b0;
    $display("fill of five points: %0d cycles", cycles);
    check(dut.filling === 1'b0, "fill finishes");
    check(opened == 0 && flagged == 0, "gate closed and lock low through the fill");
    wait_lock(600, cycles);
    check(lock === 1'b1 && ratio == 4'd10, "relock at N = 10 after the fill");
    repeat (2) @(posedge clk_ref);
    check(gate === 1'b1, "gate open again at the requested point");

    // every entry is valid and its band brackets its frequency
    for (int p = 0; p < 6; p++) begin
      write_register(TABLE_SELECT, 16'(p));
      read_register(TABLE_CODES, value);
      $display("  point %0d: valid %0d, coarse %0d, fine %0d", p, value[15], value[12:8], value[7:0]);
      check(value[15] === 1'b1, $sformatf("point %0d stored", p));
      check(value[7:0] >= 8'd64 && value[7:0] <= 8'd192, $sformatf("point %0d stored inside 64..192", p));
    end

    // moves between stored points need no search and lock within 5 us
    restart_only = 1'b1;
    for (int p = 0; p < 6; p++) begin
      write_register(CONTROL, DITHER_ON | 16'(p));
      repeat (3) @(posedge clk_ref);
      wait_lock(600, cycles);
      settle_and_measure(dco_mhz);
      $display("  move to N = %0d: lock after %0d cycles, %0.2f MHz", p + 5, cycles, dco_mhz);
      check(cycles <= 500 && lock === 1'b1, $sformatf("move to point %0d locks within 5 us", p));
      check(near(dco_mhz, 100.0 * (p + 5), 0.002), $sformatf("point %0d at its frequency", p));
    end
    check(searches == 0, "no band search in moves from the filled table");

    summary("tb_table_fill");
  end

endmodule
