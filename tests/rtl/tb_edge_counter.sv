// Unit bench of edge_counter: Gray steps, crossing latency, window counts
`timescale 1ns/1ps

module tb_edge_counter;

  logic clk = 1'b0, rst_n = 1'b1, div = 1'b0;
  logic [11:0] edges;

  edge_counter #(.WIDTH(12)) dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // divided clock at a chosen period, with a fixed-seed wander of its edges
  real period = 10.0, wander = 0.0;
  bit running = 1'b0;
  int seed = 7;
  int true_count = 0;

  initial forever begin
    if (!running)
      @(posedge running);
    #(period / 2.0 + wander * ($itor($urandom(seed) % 1000) / 1000.0 - 0.5)) div = 1'b1;
    true_count++;
    #(period / 2.0) div = 1'b0;
  end

  // one Gray bit per divided edge
  logic [11:0] gray_before, gray_change;
  int gray_errors = 0, changed;

  always @(posedge div) begin
    gray_before = dut.gray;
    #0.1;
    gray_change = dut.gray ^ gray_before;
    changed = 0;
    for (int i = 0; i < 12; i++)
      changed += int'(gray_change[i]);
    if (changed != 1)
      gray_errors++;
  end

  // the count at each rising edge of ref, against the true count now and
  // three cycles ago (two synchronizer flops and the launching flop)
  int history [3];
  int late = 0, early = 0, backwards = 0, largest_step = 0;
  int last_edges = 0, lag;

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      lag = (true_count - int'(edges)) & 4095;
      if (lag > 2048)
        early++;
      else if (lag > true_count - history[2] + 1)
        late++;
      if (((int'(edges) - last_edges) & 4095) > largest_step)
        largest_step = (int'(edges) - last_edges) & 4095;
      if (((int'(edges) - last_edges) & 4095) > 2048)
        backwards++;
      last_edges = int'(edges);
      history[2] = history[1];
      history[1] = history[0];
      history[0] = true_count;
    end

  // edges over a window of cycles, modulo 4096 as the calibrations take them
  task automatic window(input int cycles, output int counted, output int truth);
    logic [11:0] first;
    int true_first;
    @(posedge clk) #1;
    first = edges;
    true_first = true_count;
    repeat (cycles) @(posedge clk);
    #1;
    counted = int'(12'(edges - first));
    truth = true_count - true_first;
  endtask

  int counted, truth;

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(edges === 12'd0, "count zero in reset");
    #20 rst_n = 1'b1;

    // slower than ref, about equal, and three times faster with wander
    running = 1'b1;
    foreach (history[i]) history[i] = 0;
    period = 10.37;
    repeat (600) @(posedge clk);
    window(128, counted, truth);
    check(counted >= truth - 1 && counted <= truth + 1, $sformatf("128-cycle window at 96 MHz: %0d of %0d", counted, truth));

    period = 9.99;
    wander = 0.4;
    repeat (100) @(posedge clk);
    window(512, counted, truth);
    check(counted >= truth - 1 && counted <= truth + 1, $sformatf("512-cycle window at 100 MHz: %0d of %0d", counted, truth));

    period = 3.33;
    wander = 0.3;
    repeat (100) @(posedge clk);
    window(1024, counted, truth);
    check(counted >= truth - 1 && counted <= truth + 1, $sformatf("1024-cycle window at 300 MHz: %0d of %0d", counted, truth));

    // past the 12-bit wrap
    repeat (1500) @(posedge clk);
    check(true_count > 4096, "count has wrapped");
    window(512, counted, truth);
    check(counted >= truth - 1 && counted <= truth + 1, $sformatf("window across the wrap: %0d of %0d", counted, truth));

    // no edges, no count
    running = 1'b0;
    repeat (10) @(posedge clk);
    window(128, counted, truth);
    check(counted == 0, "stopped divider counts nothing");

    check(early == 0, "the crossed count never runs ahead of the divided edges");
    check(late == 0, "the crossed count is at most three cycles late");
    check(gray_errors == 0, "exactly one Gray bit changes at each divided edge");
    check(backwards == 0, "the crossed count never steps back");
    check(largest_step <= 4, $sformatf("largest step per cycle %0d at 300 MHz", largest_step));
    summary("tb_edge_counter");
  end

endmodule
