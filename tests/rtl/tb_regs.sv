// Unit bench of regs: control fields, command pulses, read map and latency
`timescale 1ns/1ps

module tb_regs;

  logic clk = 1'b0, rst_n = 1'b1, valid = 1'b0, write = 1'b0;
  logic [4:0] addr = '0;
  logic [15:0] wdata = '0, rdata;
  logic [2:0] point, table_select;
  logic dither_enable, sd_enable, design_gains, gate_open, fill, recalibrate;
  logic restoring = 1'b0, load_r, load_c, load_spacing, load_entry;
  logic [15:0] load_data;
  logic [4:0] entry_coarse;
  logic [27:0] entry_acc;
  logic [19:0] entry_kp, entry_ki;

  // distinct status and calibration values, so a swapped field shows
  logic lock = 1'b1, cal_fail = 1'b0, gate = 1'b1, busy = 1'b0, boost = 1'b1, filling = 1'b0;
  logic band_fail = 1'b1, gain_fail = 1'b0, lock_fail = 1'b1;
  logic [2:0] live_point = 3'd6;
  logic [3:0] state_code = 4'hA;
  logic [4:0] coarse = 5'd19, band = 5'd18;
  logic [7:0] fine = 8'd201;
  logic [11:0] search_count = 12'd129, count_low = 12'd1001, count_high = 12'd1074;
  logic [7:0] step_low = 8'd97;
  logic [11:0] step_count_low = 12'd1013, step_count_high = 12'd1037;
  logic signed [10:0] preset = -11'sd57;
  logic [13:0] hits = 14'd93;
  logic [10:0] samples = 11'd1003;
  logic [15:0] r_cal = 16'd3234, c_cal = 16'd9506;
  logic [8:0] spacing = 9'd311;
  logic [19:0] kp = 20'hA1234, ki = 20'h5BCDE;
  logic table_valid = 1'b1;
  logic [4:0] table_coarse = 5'd17;
  logic [27:0] table_acc = 28'h5C3_4567;
  logic [19:0] table_kp = 20'h3F00F, table_ki = 20'h60A0B;

  regs dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  task automatic write_register(input logic [4:0] where, input logic [15:0] data);
    @(posedge clk) #1;
    valid = 1'b1;
    write = 1'b1;
    addr = where;
    wdata = data;
    @(posedge clk) #1;
    valid = 1'b0;
    write = 1'b0;
    wdata = '0;
  endtask

  // rdata must change at the access edge, not before
  task automatic read_register(input logic [4:0] where, output logic [15:0] data);
    logic [15:0] previous;
    @(posedge clk) #1;
    valid = 1'b1;
    addr = where;
    previous = rdata;
    #3;
    check(rdata === previous, "rdata holds until the access edge");
    @(posedge clk) #1;
    valid = 1'b0;
    data = rdata;
  endtask

  int fill_pulses = 0, recal_pulses = 0;
  always @(posedge clk) begin
    if (fill === 1'b1) fill_pulses++;
    if (recalibrate === 1'b1) recal_pulses++;
  end

  logic [15:0] value, held;

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(rdata === 16'd0 && point === 3'd5 && dither_enable === 1'b1 && sd_enable === 1'b1
          && design_gains === 1'b0 && fill === 1'b0 && recalibrate === 1'b0 && table_select === 3'd0,
          "reset values");
    #20 rst_n = 1'b1;

    // control
    read_register(5'h00, value);
    check(value == 16'h001D, "control reads 0x001D after reset (point 5, dither and sigma-delta on)");
    write_register(5'h00, 16'h0032);
    check(point == 3'd2 && dither_enable === 1'b0 && sd_enable === 1'b1 && design_gains === 1'b1,
          "control fields written");
    read_register(5'h00, value);
    check(value == 16'h0032, "control reads back");
    write_register(5'h00, 16'h000E);
    check(point == 3'd2 && dither_enable === 1'b1, "point 6 is refused, other fields taken");
    write_register(5'h00, 16'h0000);
    check(point == 3'd0, "point 0 taken");

    // command bits give one pulse each and read as zero
    write_register(5'h00, 16'h0305);
    repeat (3) @(posedge clk);
    check(fill_pulses == 1 && recal_pulses == 1, "fill and recalibrate pulse once");
    read_register(5'h00, value);
    check(value[9:8] == 2'b00 && point == 3'd5, "command bits read as zero");
    write_register(5'h01, 16'h0100);
    repeat (3) @(posedge clk);
    check(fill_pulses == 1, "bit 8 at another address is no fill command");

    // status and codes
    read_register(5'h01, value);
    check(value == {4'hA, 3'd6, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1}, "status fields");
    read_register(5'h02, value);
    check(value == {3'd0, 5'd19, 8'd201}, "codes");

    // calibration results
    read_register(5'h03, value);  check(value == 16'd18, "band");
    read_register(5'h04, value);  check(value == 16'd129, "search count");
    read_register(5'h05, value);  check(value == 16'd1001, "count at fine 0");
    read_register(5'h06, value);  check(value == 16'd1074, "count at fine 255");
    read_register(5'h07, value);  check(value == 16'hFFC7, "preset -57, sign extended");
    read_register(5'h08, value);  check(value == 16'd93, "TDC hits");
    read_register(5'h09, value);  check(value == 16'd1003, "TDC samples");
    read_register(5'h0A, value);  check(value == 16'd3234, "r");
    read_register(5'h0B, value);  check(value == 16'd9506, "c");
    read_register(5'h0C, value);  check(value == 16'd311, "spacing");
    read_register(5'h0D, value);  check(value == 16'h1234, "Kp low");
    read_register(5'h0E, value);  check(value == 16'h000A, "Kp high");
    read_register(5'h0F, value);  check(value == 16'hBCDE, "Ki low");
    read_register(5'h10, value);  check(value == 16'h0005, "Ki high");

    // table view
    write_register(5'h11, 16'hFFF3);
    check(table_select == 3'd3, "table select takes three bits");
    read_register(5'h11, value);  check(value == 16'd3, "table select reads back");
    read_register(5'h12, value);  check(value == {1'b1, 2'b00, 5'd17, 8'h5C}, "table codes");
    read_register(5'h13, value);  check(value == 16'h3456, "table integrator fraction");
    read_register(5'h14, value);  check(value == 16'hF00F, "table Kp low");
    read_register(5'h15, value);  check(value == 16'h0003, "table Kp high");
    read_register(5'h16, value);  check(value == 16'h0A0B, "table Ki low");
    read_register(5'h17, value);  check(value == 16'h0006, "table Ki high");

    // gain step
    read_register(5'h18, value);  check(value == 16'd97, "step code");
    read_register(5'h19, value);  check(value == 16'd1013, "count at the step code");
    read_register(5'h1A, value);  check(value == 16'd1037, "count 64 codes above");

    // read-only and unused addresses
    write_register(5'h0A, 16'h1111);
    read_register(5'h0A, value);
    check(value == 16'd3234, "write to a result register is dropped");
    write_register(5'h19, 16'h2222);
    read_register(5'h19, value);
    check(value == 16'd1013, "write to a step register is dropped");
    read_register(5'h1B, value);
    check(value == 16'd0, "address 0x1B reads zero");
    read_register(5'h1F, value);
    check(value == 16'd0, "unused address reads zero");

    // rdata holds with no access and across a write
    read_register(5'h0B, held);
    write_register(5'h00, 16'h0005);
    repeat (5) @(posedge clk);
    check(rdata == held, "rdata holds between reads");

    summary("tb_regs");
  end

endmodule
