// Unit bench of tdc_cal: weighted code density over a closed return, lanes, and the band spacing
`timescale 1ns/1ps

module tb_tdc_cal;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, cancel = 1'b0, ready = 1'b1, offset_down = 1'b0;
  logic [3:0] ratio = 4'd10;
  logic [4:0] count = 5'd16;
  logic sign = 1'b0;
  logic [11:0] edges = '0, count_low = 12'd1000, count_high = 12'd1073;
  logic [7:0] fine;
  logic [15:0] r_cal;
  logic [13:0] hits;
  logic [10:0] samples;
  logic [8:0] spacing;
  logic done;

  tdc_cal dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // The divided clock runs offset times faster than ref, and the fine code
  // moves the offset by 0.4% a code (0.28 MHz against a 70 MHz offset). Its
  // phase at each ref edge, in divided periods, gives the edge count and the
  // nearest divided edge, whose time against ref sets k, and sign high when
  // the divided edge comes after ref.
  real step_ns = 0.030, offset = 0.082, phase = 0.123, late_ns;
  bit dead = 1'b0, always_inside = 1'b0;
  int k, passed_edges;

  always @(posedge clk) begin
    phase += 1.0 + offset * (1.0 + 0.004 * (real'(fine) - 127.0));
    passed_edges = int'($floor(phase));
    phase -= real'(passed_edges);
    edges <= edges + 12'(passed_edges);
    late_ns = (phase < 0.5 ? -phase : 1.0 - phase) * 10.0 / (1.0 + offset);
    sign <= late_ns > 0.0;
    if (dead)
      count <= 5'd16;
    else if (always_inside)
      count <= 5'd0;
    else begin
      k = int'($floor((late_ns < 0.0 ? -late_ns : late_ns) / step_ns));
      count <= k > 16 ? 5'd16 : 5'(k);
    end
  end

  `include "start_and_wait.svh"

  real error, worst, squares, total;
  int runs;
  real steps [3] = '{0.020, 0.030, 0.040};
  real offsets [4] = '{0.05, 0.073, 0.10, -0.121};

  task automatic calibrate;
    start_and_wait(5000);
  endtask

  function automatic real expected_r();
    return step_ns / 10.0 * 1048576.0;
  endfunction

  // spacing from the edge count and mean fine code that the run itself took
  function automatic int expected_spacing(input int n, input int low, input int high, input bit down);
    real top;
    top = 255.0 * real'(int'(dut.edge_count) * n - 10 * low) - 10.0 * real'(dut.fine_sum) / 1024.0 * real'(high - low);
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

    // design step, DCO two bands up at 1.0 GHz (8.2% offset, 1108 edges in 1024 cycles)
    calibrate();
    $display("30 ps, offset 8.2%%: r %0d (exact %0.0f), %0d hits of %0d samples, %0d cycles",
             r_cal, expected_r(), hits, samples, cycles);
    check(near(real'(r_cal), expected_r(), 0.12), "r within 12% at 30 ps");
    check(samples >= 11'd600 && samples <= 11'd1040, "the run closes after 600 words and within the edge window");
    check(cycles <= 16 + 1040 + 100, "calibration takes about 1100 cycles");
    check(spacing == 9'(expected_spacing(10, 1000, 1073, 1'b0)) && spacing >= 9'd124 && spacing <= 9'd126,
          "spacing 125 codes two bands up");

    // Code density counted per reference cycle would read the step against
    // the divided period, 14% high at this offset.
    step_ns = 0.030;
    offset = 0.14;
    calibrate();
    $display("30 ps, offset 14%%: r %0d (exact %0.0f), weighted share of words against 200 steps of Tref %0.3f",
             r_cal, expected_r(), real'(hits) / real'(samples) / (200.0 * step_ns / 10.0));
    check(near(real'(r_cal), expected_r(), 0.05), "r within 5% at a 14% offset");
    check(real'(hits) / real'(samples) > 1.08 * 200.0 * step_ns / 10.0, "words in range follow the divided period");

    // steps at both ends of the budget, offsets of both signs
    step_ns = 0.020;
    offset = -0.137;
    calibrate();
    $display("20 ps, offset -13.7%%: r %0d (exact %0.0f)", r_cal, expected_r());
    check(near(real'(r_cal), expected_r(), 0.12), "r within 12% at 20 ps");
    step_ns = 0.040;
    offset = 0.053;
    calibrate();
    $display("40 ps, offset 5.3%%: r %0d (exact %0.0f)", r_cal, expected_r());
    check(near(real'(r_cal), expected_r(), 0.12), "r within 12% at 40 ps");

    // Spread over start phases and offsets, with offsets of exactly a tenth
    // and a twentieth among them. A fixed fine code would sample the same
    // phases in every wrap there.
    foreach (steps[a]) begin
      worst = 0.0;
      squares = 0.0;
      total = 0.0;
      runs = 0;
      foreach (offsets[b])
        for (int i = 0; i < 10; i++) begin
          step_ns = steps[a];
          offset = offsets[b];
          phase = 0.0493 + 0.0987 * i;
          calibrate();
          error = real'(r_cal) / expected_r() - 1.0;
          squares += error * error;
          total += error;
          runs++;
          if (error < 0.0) error = -error;
          if (error > worst) worst = error;
        end
      $display("%0.0f ps over %0d runs: rms error %0.1f%%, mean %0.1f%%, worst %0.1f%%", 1000.0 * steps[a], runs,
               100.0 * $sqrt(squares / runs), 100.0 * total / runs, 100.0 * worst);
      check($sqrt(squares / runs) < 0.06, $sformatf("rms error within 6%% at %0.0f ps", 1000.0 * steps[a]));
      check(total / runs > -0.02 && total / runs < 0.02, $sformatf("mean error within 2%% at %0.0f ps", 1000.0 * steps[a]));
      check(worst < 0.15, $sformatf("no phase lane failure at %0.0f ps", 1000.0 * steps[a]));
    end

    // a step twice as large reads twice as large
    step_ns = 0.060;
    offset = 0.07;
    calibrate();
    check(near(real'(r_cal), 2.0 * 3145.7, 0.08), "r doubles with the step");

    // DCO two bands down, and N = 5
    step_ns = 0.030;
    offset_down = 1'b1;
    offset = 966.0 / 1024.0 - 1.0;
    calibrate();
    check(spacing == 9'(expected_spacing(10, 1000, 1073, 1'b1)) && spacing >= 9'd124 && spacing <= 9'd126,
          "spacing 125 codes two bands down");
    offset_down = 1'b0;
    ratio = 4'd5;
    count_low = 12'd480;
    count_high = 12'd553;
    offset = 1176.0 / 1024.0 - 1.0;
    calibrate();
    check(spacing == 9'(expected_spacing(5, 480, 553, 1'b0)) && spacing >= 9'd124 && spacing <= 9'd126,
          "spacing 125 codes at N = 5");

    // a band spacing that comes out negative reads as zero
    offset = 900.0 / 1024.0 - 1.0;
    calibrate();
    check(spacing == 9'd0, "negative spacing reads as zero");

    // no word in range, every word in range, or no divided edge
    ratio = 4'd10;
    count_low = 12'd1000;
    count_high = 12'd1073;
    offset = 0.082;
    dead = 1'b1;
    calibrate();
    check(r_cal == 16'd0 && hits == 11'd0, "a TDC that never reads in range gives r = 0");
    check(cycles < 1200, "no entry stops the run early");
    dead = 1'b0;
    always_inside = 1'b1;
    calibrate();
    check(r_cal < 16'd1573 || r_cal > 16'd6292, "a TDC always in range gives r outside 0.5 to 2 times 30 ps");
    always_inside = 1'b0;
    offset = -1.0;
    calibrate();
    check(r_cal == 16'd0, "a stopped divider gives r = 0");

    summary("tb_tdc_cal");
  end

endmodule
