// whelk_ctrl around the loop plant, with register access and lock waits for the sequence benches

  logic clk_ref = 1'b0, rst_n = 1'bx, standby = 1'b0;
  logic reg_valid = 1'b0, reg_write = 1'b0;
  logic [4:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic div, sign;
  logic [15:0] q;
  logic bias_en, dco_en, dco_byp, div_run, gate, lock, cal_fail, tdc_en;
  logic [4:0] coarse;
  logic [7:0] fine;
  logic [3:0] ratio;
  logic [2:0] dither;

  whelk_ctrl dut (.*);
  loop_plant plant (.*);

  always #5 clk_ref = ~clk_ref;

  `include "check.svh"

  // register access, one cycle each
  task automatic write_register(input logic [4:0] addr, input logic [15:0] data);
    @(posedge clk_ref) #1;
    reg_valid = 1'b1;
    reg_write = 1'b1;
    reg_addr = addr;
    reg_wdata = data;
    @(posedge clk_ref) #1;
    reg_valid = 1'b0;
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [4:0] addr, output logic [15:0] data);
    @(posedge clk_ref) #1;
    reg_valid = 1'b1;
    reg_addr = addr;
    @(posedge clk_ref) #1;
    reg_valid = 1'b0;
    data = reg_rdata;
  endtask

  // register map
  localparam logic [4:0] CONTROL = 5'h00, STATUS = 5'h01, R_CAL = 5'h0A, C_CAL = 5'h0B,
                         SPACING = 5'h0C, TABLE_SELECT = 5'h11, TABLE_CODES = 5'h12, TABLE_ACC = 5'h13,
                         TABLE_KP_LOW = 5'h14, TABLE_KP_HIGH = 5'h15, TABLE_KI_LOW = 5'h16, TABLE_KI_HIGH = 5'h17;
  localparam logic [15:0] DITHER_ON = 16'h0008;

  // cycles until lock, or limit
  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (lock !== 1'b1 && cycles < limit) begin
      @(posedge clk_ref);
      cycles++;
    end
  endtask

  function automatic bit near(input real value, input real target, input real fraction);
    return value > target * (1.0 - fraction) && value < target * (1.0 + fraction);
  endfunction

  // DCO frequency once the loop has settled
  task automatic settle_and_measure(output real dco_mhz);
    repeat (40) @(posedge clk_ref);
    dco_mhz = plant.divided_mhz * real'(ratio);
  endtask
