// Unit bench of tdc_cal: code density over whole wraps, and the band spacing
`timescale 1ns/1ps

module tb_tdc_cal;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, offset_down = 1'b0;
  logic [3:0] ratio = 4'd10;
  logic [4:0] count = 5'd16;
  logic [11:0] edges = '0, count_low = 12'd1000, count_high = 12'd1073;
  logic [7:0] fine;
  logic [15:0] r_cal;
  logic [10:0] hits, samples;
  logic [8:0] spacing;
  logic done;

  tdc_cal dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // Divided edge time against ref in ns, wrapped to -5..5, moving by a slip
  // each cycle that the fine code modulates by 0.4% a code (0.28 MHz against
  // a 70 MHz offset). k is the TDC's thermometer count for that time.
  real step_ns = 0.030, slip_ns = 0.7, late_ns = 1.234;
  bit dead = 1'b0, always_inside = 1'b0;
  int m_edges = 1108, phase = 0, k;

  always @(posedge clk) begin
    late_ns += slip_ns * (1.0 + 0.004 * (real'(fine) - 127.0));
    while (late_ns > 5.0) late_ns -= 10.0;
    while (late_ns <= -5.0) late_ns += 10.0;
    if (dead)
      count <= 5'd16;
    else if (always_inside)
      count <= 5'd0;
    else begin
      k = int'($floor((late_ns < 0.0 ? -late_ns : late_ns) / step_ns));
      count <= k > 16 ? 5'd16 : 5'(k);
    end
    phase += m_edges;
    edges <= edges + 12'(phase / 1024);
    phase = phase % 1024;
  end

  int cycles;
  real error, worst, squares;
  int runs;
  real steps [3] = '{0.020, 0.030, 0.040};
  real slips [4] = '{0.5, 0.73, 1.0, -1.21};

  task automatic calibrate;
    @(posedge clk) #1 start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
    cycles = 1;
    while (done !== 1'b1 && cycles < 5000) begin
      @(posedge clk) #1;
      cycles++;
    end
  endtask

  function automatic real expected_r();
    return step_ns / 10.0 * 1048576.0;
  endfunction

  function automatic int expected_spacing(input int m, input int n, input int low, input int high, input bit down);
    real top;
    top = 255.0 * real'(m * n - 10 * low) - 1275.0 * real'(high - low);
    if (down)
      top = -top;
    return int'($floor(top / (20.0 * real'(high - low)) + 0.5));
  endfunction

  function automatic bit near(input real value, input real target, input real fraction);
    return value > target * (1.0 - fraction) && value < target * (1.0 + fraction);
  endfunction

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(!$isunknown(r_cal) && !$isunknown(spacing) && done === 1'b0, "outputs known in reset");
    #20 rst_n = 1'b1;

    // design step, about 7% offset, DCO two bands up
    calibrate();
    $display("30 ps, 0.7 ns slip: r %0d (exact %0.0f), %0d hits of %0d samples, %0d cycles",
             r_cal, expected_r(), hits, samples, cycles);
    check(near(real'(r_cal), expected_r(), 0.08), "r within 8% at 30 ps");
    check(samples >= 11'd1000 && samples <= 11'd1040, "whole wraps end soon after 1000 samples");
    check(cycles <= 16 + 1040 + 70, "calibration takes about 1100 cycles");
    check(spacing == 9'(expected_spacing(1108, 10, 1000, 1073, 1'b0)) && spacing == 9'd125, "spacing 125 codes two bands up");

    // steps at both ends of the budget, slips of both signs
    step_ns = 0.020;
    slip_ns = -1.37;
    calibrate();
    $display("20 ps, -1.37 ns slip: r %0d (exact %0.0f)", r_cal, expected_r());
    check(near(real'(r_cal), expected_r(), 0.08), "r within 8% at 20 ps");
    step_ns = 0.040;
    slip_ns = 0.53;
    calibrate();
    $display("40 ps, 0.53 ns slip: r %0d (exact %0.0f)", r_cal, expected_r());
    check(near(real'(r_cal), expected_r(), 0.08), "r within 8% at 40 ps");

    // Spread over start phases and slips, with slips of exactly a tenth and
    // a twentieth of the period among them. A fixed fine code would sample
    // the same phases in every wrap there.
    foreach (steps[a]) begin
      worst = 0.0;
      squares = 0.0;
      runs = 0;
      foreach (slips[b])
        for (int i = 0; i < 10; i++) begin
          step_ns = steps[a];
          slip_ns = slips[b];
          late_ns = -4.93 + 0.987 * i;
          calibrate();
          error = real'(r_cal) / expected_r() - 1.0;
          squares += error * error;
          runs++;
          if (error < 0.0) error = -error;
          if (error > worst) worst = error;
        end
      $display("%0.0f ps over %0d runs: rms error %0.1f%%, worst %0.1f%%", 1000.0 * steps[a], runs,
               100.0 * $sqrt(squares / runs), 100.0 * worst);
      check(worst < 0.25, $sformatf("no phase lane failure at %0.0f ps", 1000.0 * steps[a]));
    end

    // a step twice as large reads twice as large
    step_ns = 0.060;
    slip_ns = 0.7;
    calibrate();
    check(near(real'(r_cal), 2.0 * 3145.7, 0.08), "r doubles with the step");

    // DCO two bands down, and N = 5
    step_ns = 0.030;
    offset_down = 1'b1;
    m_edges = 965;
    calibrate();
    check(spacing == 9'(expected_spacing(965, 10, 1000, 1073, 1'b1)) && spacing == 9'd125, "spacing 125 codes two bands down");
    offset_down = 1'b0;
    ratio = 4'd5;
    count_low = 12'd480;
    count_high = 12'd553;
    m_edges = 1176;
    calibrate();
    check(spacing == 9'(expected_spacing(1176, 5, 480, 553, 1'b0)) && spacing == 9'd125, "spacing 125 codes at N = 5");

    // a band spacing that comes out negative reads as zero
    m_edges = 900;
    calibrate();
    check(spacing == 9'd0, "negative spacing reads as zero");

    // no word in range, or every word in range
    dead = 1'b1;
    calibrate();
    check(r_cal == 16'd0 && hits == 11'd0, "a TDC that never reads in range gives r = 0");
    check(cycles < 1200, "no entry stops the run early");
    dead = 1'b0;
    always_inside = 1'b1;
    calibrate();
    check(r_cal < 16'd1573 || r_cal > 16'd6292, "a TDC always in range gives r outside 0.5 to 2 times 30 ps");
    always_inside = 1'b0;

    summary("tb_tdc_cal");
  end

endmodule
