// Sweep of tdc_cal over slips near simple fractions of the divided period.
// The DCO two bands off slips by 1/q + d of the divided period a reference
// cycle, for q = 3 to 10 above the target and q = 5 to 10 below it, with d from
// -0.002 to +0.002 in steps of 0.0001, at TDC steps of 20, 28.3 and 40 ps. The
// fine code moves the slip by 0.000625 a code, and the chord counts given to
// the calibration carry the same gain. Each run starts from its own phase. The
// bench prints the r error of every run that misses by more than the plan's 6 %,
// the worst error at each fraction and step, and the figures that the logic
// bench reports; it does not judge them.
`timescale 1ns/1ps

module tb_tdc_lanes;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, cancel = 1'b0, ready = 1'b1, offset_down = 1'b0;
  logic [3:0] ratio = 4'd8;
  logic [4:0] count = 5'd16;
  logic sign = 1'b0;
  logic [11:0] edges = '0, count_low = 12'd1000, count_high = 12'd1131;
  logic [7:0] fine;
  logic [15:0] r_cal;
  logic [13:0] hits;
  logic [10:0] samples;
  logic [8:0] spacing;
  logic done;

  tdc_cal dut (.*);

  always #5 clk = ~clk;

  // divided phase at each reference edge, in divided periods
  localparam real FINE_GAIN = 0.000625;
  real step_ns = 0.0283, slip = 0.1, phase = 0.0, late_ns;
  int k, passed_edges;

  always @(posedge clk) begin
    phase += 1.0 + slip + FINE_GAIN * (real'(fine) - 128.0);
    passed_edges = int'($floor(phase));
    phase -= real'(passed_edges);
    edges <= edges + 12'(passed_edges);
    late_ns = (phase < 0.5 ? -phase : 1.0 - phase) * 10.0 / (1.0 + slip);
    sign <= late_ns > 0.0;
    k = int'($floor((late_ns < 0.0 ? -late_ns : late_ns) / step_ns));
    count <= k > 16 ? 5'd16 : 5'(k);
  end

  int cycles;

  task automatic calibrate;
    @(posedge clk) #1 start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
    cycles = 1;
    while (done !== 1'b1 && cycles < 5000) begin
      @(posedge clk) #1;
      cycles++;
    end
  endtask

  real steps [3] = '{0.020, 0.0283, 0.040};
  real error, size, worst, worst_here, squares, worst_slip;
  int runs, misses, failures, longest;

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    worst = 0.0;
    squares = 0.0;
    runs = 0;
    misses = 0;
    failures = 0;
    longest = 0;
    foreach (steps[a])
      for (int q = 3; q <= 10; q++)
        for (int below = 0; below <= 1; below++) begin
          if (below == 1 && q < 5)
            continue;
          worst_here = 0.0;
          for (int d = -20; d <= 20; d++) begin
            step_ns = steps[a];
            offset_down = below == 1;
            slip = (below == 1 ? -1.0 : 1.0) * (1.0 / real'(q) + 0.0001 * real'(d));
            phase = 0.6180339887 * real'(runs % 97) - $floor(0.6180339887 * real'(runs % 97));
            calibrate();
            runs++;
            if (cycles > longest)
              longest = cycles;
            if (done !== 1'b1 || r_cal == 16'd0) begin
              failures++;
              $display("no r: step %0.1f ps, slip %0.5f", 1000.0 * step_ns, slip);
              continue;
            end
            error = real'(r_cal) / (step_ns / 10.0 * 1048576.0) - 1.0;
            size = error < 0.0 ? -error : error;
            squares += error * error;
            if (size > worst_here)
              worst_here = size;
            if (size > worst) begin
              worst = size;
              worst_slip = slip;
            end
            if (size > 0.06) begin
              misses++;
              $display("miss: step %0.1f ps, slip %0.5f, r error %0.1f %%, %0d samples, %0d cycles",
                       1000.0 * step_ns, slip, 100.0 * error, samples, cycles);
            end
          end
          $display("step %0.1f ps, slip %s1/%0d: worst r error %0.1f %%", 1000.0 * steps[a], below == 1 ? "-" : "", q,
                   100.0 * worst_here);
        end
    $display("tdc_lanes_runs = %0d", runs);
    $display("tdc_lanes_error_max_pct = %0.2f", 100.0 * worst);
    $display("tdc_lanes_error_rms_pct = %0.2f", 100.0 * $sqrt(squares / real'(runs - failures)));
    $display("tdc_lanes_misses = %0d", misses);
    $display("tdc_lanes_failures = %0d", failures);
    $display("tdc_lanes_cycles_max = %0d", longest);
    $display("worst at slip %0.5f", worst_slip);
    $display("lanes sweep complete");
    $finish;
  end

endmodule
