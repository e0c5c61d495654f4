// Reset test of whelk_ctrl: every input known, unknown output bits counted
`timescale 1ns/1ps

module tb_reset;

  logic clk_ref = 1'b0, rst_n = 1'b1, standby = 1'b0;
  logic reg_valid = 1'b0, reg_write = 1'b0;
  logic [4:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic div = 1'b0, sign = 1'b0;
  logic [15:0] q = '0;
  logic bias_en, dco_en, dco_byp, div_run, gate, lock, cal_fail, tdc_en;
  logic [4:0] coarse;
  logic [7:0] fine;
  logic [3:0] ratio;
  logic [2:0] dither;

  whelk_ctrl dut (.*);

  always #5 clk_ref = ~clk_ref;

  // One flag per output bit, set once the bit has been x or z at a sample.
  // Each port is read on its own because Icarus can report unknowns in a
  // concatenation of known vectors.
  localparam int BITS = 44;
  bit [BITS-1:0] seen;

  task automatic mark(input int first, input int width, input logic [15:0] value);
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        seen[first + i] = 1'b1;
  endtask

  task automatic sample;
    mark(0, 16, reg_rdata);
    mark(16, 5, 16'(coarse));
    mark(21, 8, 16'(fine));
    mark(29, 4, 16'(ratio));
    mark(33, 3, 16'(dither));
    mark(36, 1, 16'(bias_en));
    mark(37, 1, 16'(dco_en));
    mark(38, 1, 16'(div_run));
    mark(39, 1, 16'(gate));
    mark(40, 1, 16'(lock));
    mark(41, 1, 16'(cal_fail));
    mark(42, 1, 16'(dco_byp));
    mark(43, 1, 16'(tdc_en));
  endtask

  int unknowns;

  initial begin
    seen = '0;
    #1 rst_n = 1'b0;

    // in reset, at both clock phases
    repeat (8) begin
      @(posedge clk_ref) #1 sample();
      @(negedge clk_ref) #1 sample();
    end

    // after the release, through the bias wait and into the band search, with
    // a register read and a standby request on the way
    @(posedge clk_ref) #1 rst_n = 1'b1;
    repeat (300) begin
      @(posedge clk_ref) #1 sample();
      @(negedge clk_ref) #1 sample();
    end
    reg_valid = 1'b1;
    reg_addr = 5'h01;
    repeat (4) @(posedge clk_ref) #1 sample();
    reg_valid = 1'b0;
    standby = 1'b1;
    repeat (50) @(posedge clk_ref) #1 sample();

    unknowns = 0;
    for (int i = 0; i < BITS; i++)
      if (seen[i])
        unknowns++;
    $display("unknown output bits: %0d of %0d", unknowns, BITS);
    $display("reset test complete");
    $finish;
  end

endmodule
