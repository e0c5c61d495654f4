// d_cosim top of the loop decks: whelk_ctrl restored from a saved entry after reset
`timescale 1ps/1ps

module loop_top #(
  parameter int GATE_OPEN = 0,             // output gate open from the release
  parameter int R_CAL     = 3146,          // UQ0.20
  parameter int C_CAL     = 9395,          // UQ1.15
  parameter int SPACING   = 125,           // fine codes per band
  parameter int COARSE    = 16,
  parameter longint ACC   = 128 << 20,     // UQ8.20 integrator
  parameter int KP        = 0,             // UQ4.16
  parameter int KI        = 0,             // UQ0.20
  parameter int TRACE     = 0              // write ctrl_trace.txt in the run folder
) (
  input  logic [19:0] din,
  output logic [25:0] dout
);

  logic clk_ref, div, sign, rst_n;
  logic [15:0] q;
  assign clk_ref = din[0];
  assign div     = din[1];
  assign sign    = din[2];
  assign q       = din[18:3];
  assign rst_n   = din[19];

  // register writes after reset, one a cycle, then the standby request falls
  // Each write is set up on the falling edge ahead of the rising edge that
  // takes it, as a bus would.
  localparam int WRITES = 11;
  localparam logic [15:0] CONTROL_WORD = 16'h001D | (GATE_OPEN != 0 ? 16'h0040 : 16'h0000);

  logic [4:0]  addresses [WRITES];
  logic [15:0] values [WRITES];

  assign addresses = '{5'h00, 5'h0A, 5'h0B, 5'h0C, 5'h11, 5'h13, 5'h14, 5'h15, 5'h16, 5'h17, 5'h12};
  assign values = '{CONTROL_WORD, 16'(R_CAL), 16'(C_CAL), 16'(SPACING), 16'd5, 16'(ACC >> 4),
                    16'(KP), 16'(KP >> 16), 16'(KI), 16'(KI >> 16), {3'd0, 5'(COARSE), 8'(ACC >> 20)}};

  logic [3:0] step;

  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n)
      step <= '0;
    else if (step != 4'(WRITES))
      step <= step + 4'd1;

  logic        reg_valid, reg_write, standby;
  logic [4:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  assign reg_valid = rst_n && step < 4'(WRITES);
  assign reg_write = reg_valid;
  assign reg_addr  = reg_valid ? addresses[step] : '0;
  assign reg_wdata = reg_valid ? values[step] : '0;
  assign standby   = step != 4'(WRITES);

  logic bias_en, dco_en, dco_byp, div_run, gate, lock, cal_fail, tdc_en;
  logic [4:0] coarse;
  logic [7:0] fine;
  logic [3:0] ratio;
  logic [2:0] dither;

  whelk_ctrl u_ctrl (.*);

  // trace, one line at each falling edge of the reference after the release
  integer trace_file = 0;

  initial
    if (TRACE != 0) begin
      trace_file = $fopen("ctrl_trace.txt", "w");
      $fwrite(trace_file, "# time fine e acc kp ki lock boost dth coarse active\n");
    end

  always @(negedge clk_ref)
    if (trace_file != 0 && div_run === 1'b1) begin
      $fwrite(trace_file, "%0.9e %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", $realtime * 1e-12, fine,
              u_ctrl.u_pi_filter.error, u_ctrl.u_pi_filter.acc, u_ctrl.kp_live, u_ctrl.ki_live, lock,
              u_ctrl.filter_boost, dither, coarse, u_ctrl.filter_enable);
      $fflush(trace_file);
    end

  assign dout[7:0]   = fine;
  assign dout[12:8]  = coarse;
  assign dout[16:13] = ratio;
  assign dout[17]    = div_run;
  assign dout[18]    = dco_en;
  assign dout[19]    = lock;
  assign dout[22:20] = dither;
  assign dout[23]    = gate;
  assign dout[24]    = dco_byp;
  assign dout[25]    = tdc_en;

endmodule
