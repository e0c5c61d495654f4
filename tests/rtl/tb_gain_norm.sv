// Unit bench of gain_norm against the z-domain design tool
`timescale 1ns/1ps

module tb_gain_norm;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, cancel = 1'b0;
  logic [3:0] ratio = '0;
  logic [15:0] r_cal = '0, c_cal = '0;
  logic [19:0] kp, ki;
  logic ready, cal_fail;

  gain_norm dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // One LSB for the divider's rounding plus 0.02 % for the rounding of KP0
  // and KI0, which the normalization scales by up to 9.3.
  function automatic bit close(input int value, input int expected);
    real slack;
    slack = 1.0 + 2.0e-4 * expected;
    return (value - expected) <= slack && (expected - value) <= slack;
  endfunction

  int file, fields, cycles, cases;
  int r, c, n, kp_expected, ki_expected, fail_expected;

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(kp === 20'd0 && ki === 20'd0 && ready === 1'b0 && cal_fail === 1'b0,
          "outputs known in reset");
    #20 rst_n = 1'b1;

    file = $fopen("gain_cases.txt", "r");
    if (file == 0)
      $fatal(1, "gain_cases.txt missing");

    cases = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %d %d %d\n", r, c, n, kp_expected, ki_expected, fail_expected);
      if (fields != 6)
        $fatal(1, "garbled line in gain_cases.txt");
      cases++;

      @(posedge clk) #1;
      r_cal = 16'(r);
      c_cal = 16'(c);
      ratio = 4'(n);
      start = 1'b1;
      @(posedge clk) #1 start = 1'b0;
      cycles = 1;
      while (!ready && cycles < 200) begin
        @(posedge clk) #1;
        cycles++;
      end

      check(ready === 1'b1 && cycles <= 50, $sformatf("r=%0d c=%0d N=%0d ready after %0d cycles", r, c, n, cycles));
      check(close(kp, kp_expected), $sformatf("r=%0d c=%0d N=%0d kp %0d, design %0d", r, c, n, kp, kp_expected));
      check(close(ki, ki_expected), $sformatf("r=%0d c=%0d N=%0d ki %0d, design %0d", r, c, n, ki, ki_expected));
      check(cal_fail === 1'(fail_expected), $sformatf("r=%0d c=%0d N=%0d cal_fail %0b", r, c, n, cal_fail));
      $display("r=%0d c=%0d N=%0d: kp %0d (design %0d), ki %0d (design %0d), cal_fail %0b, %0d cycles",
               r, c, n, kp, kp_expected, ki, ki_expected, cal_fail, cycles);
    end
    $fclose(file);
    check(cases >= 10, "case list read");

    summary("tb_gain_norm");
  end

endmodule
