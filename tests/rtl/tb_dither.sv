// Unit bench of dither: period, value and pair counts, falling-edge updates, enable
`timescale 1ns/1ps

module tb_dither;

  localparam int PERIOD = 32767;

  logic clk = 1'b0, rst_n = 1'b1, enable = 1'b0;
  logic [2:0] dth;

  dither dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // dth may change only just after a falling edge
  int rising_changes = 0;
  always @(dth)
    if (rst_n === 1'b1 && clk !== 1'b0) rising_changes++;

  int values [8];
  int pairs [64];
  logic [2:0] history [PERIOD];
  logic [14:0] start_state;
  int first_return, differ;
  bit zero_while_off;

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(dth === 3'd0, "dth known and 0 in reset");
    #20 rst_n = 1'b1;

    // held at 0 while disabled
    zero_while_off = 1'b1;
    repeat (20) begin
      @(posedge clk);
      if (dth !== 3'd0) zero_while_off = 1'b0;
    end
    check(zero_while_off, "dth 0 before enable");

    // one full period, sampled at the rising edges as the TDC does
    @(posedge clk) #1 enable = 1'b1;
    @(posedge clk);
    start_state = dut.state;
    first_return = 0;
    for (int i = 0; i < PERIOD; i++) begin
      history[i] = dth;
      values[dth]++;
      @(posedge clk);
      if (first_return == 0 && dut.state == start_state) first_return = i + 1;
    end
    check(first_return == PERIOD, $sformatf("state returns after %0d cycles", first_return));

    // the output history repeats with the same period
    differ = 0;
    for (int i = 0; i < PERIOD; i++) begin
      if (dth !== history[i]) differ++;
      @(posedge clk);
    end
    check(differ == 0, $sformatf("second period differs in %0d cycles", differ));

    // each value 4096 times (0 once fewer), each ordered pair 512 times
    // (0 then 0 once fewer)
    for (int v = 0; v < 8; v++)
      check(values[v] == (v == 0 ? 4095 : 4096), $sformatf("value %0d seen %0d times", v, values[v]));
    for (int i = 0; i < PERIOD; i++)
      pairs[{history[i], history[(i + 1) % PERIOD]}]++;
    for (int p = 0; p < 64; p++)
      check(pairs[p] == (p == 0 ? 511 : 512), $sformatf("pair %0d,%0d seen %0d times", p / 8, p % 8, pairs[p]));

    // falling edge only
    check(rising_changes == 0, $sformatf("%0d changes away from a falling edge", rising_changes));

    // off again: 0 from the next falling edge, state held, resumes where it was
    @(posedge clk) #1 enable = 1'b0;
    start_state = dut.state;
    @(negedge clk) #1;
    check(dth === 3'd0, "dth 0 from the falling edge after enable drops");
    zero_while_off = 1'b1;
    repeat (10) begin
      @(posedge clk);
      if (dth !== 3'd0) zero_while_off = 1'b0;
    end
    check(zero_while_off && dut.state === start_state, "dth 0 and state held while disabled");
    @(posedge clk) #1 enable = 1'b1;
    @(negedge clk) #1;
    check(dut.state !== start_state && dth === dut.state[2:0], "resumes after enable");

    summary("tb_dither");
  end

endmodule
