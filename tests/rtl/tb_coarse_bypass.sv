// Unit bench of coarse_bypass: strobe and settling wait on a band change, a table load and the enable, quiet steps in lock, charging
`timescale 1ns/1ps

module tb_coarse_bypass;

  logic clk = 1'b0, rst_n = 1'b1;
  logic [4:0] coarse_next = 5'd16;
  logic enable_next = 1'b0, quiet = 1'b0, in_lock = 1'b0, load_next = 1'b0;
  logic charge_next = 1'b0;
  logic [4:0] coarse;
  logic enable, byp, settled;

  coarse_bypass dut (.*);

  always #5 clk = ~clk;

  `include "check.svh"

  // Cycles of strobe after the change edge, and the first edge after it
  // that sees settled high, which is where a count may begin.
  int high_edges, unsettled_edges;

  task automatic measure(input int limit);
    high_edges = 0;
    unsettled_edges = 0;
    repeat (limit) begin
      if (byp === 1'b1) high_edges++;
      if (settled !== 1'b1) unsettled_edges++;
      @(posedge clk) #1;
    end
    unsettled_edges++;
  endtask

  // apply a change just after an edge, so the next edge takes it
  task automatic apply(input logic [4:0] code, input logic enable_value);
    coarse_next = code;
    enable_next = enable_value;
    #1 check(settled === 1'b0 || !enable_value || (code == coarse && enable) || (quiet && in_lock && enable),
             "settled drops as soon as a change is pending, unless it is a quiet step");
    @(posedge clk) #1;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 check(byp === 1'b0 && enable === 1'b0 && coarse == 5'd16, "reset: strobe low, DCO off, coarse 16");
    repeat (3) @(posedge clk);
    #1 check(byp === 1'b0, "still low with the clock running in reset");
    rst_n = 1'b1;
    repeat (3) @(posedge clk) #1;
    check(byp === 1'b0, "no strobe while the DCO is off");

    // a coarse change with the DCO off is no change
    coarse_next = 5'd9;
    @(posedge clk) #1;
    check(byp === 1'b0 && coarse == 5'd9, "coarse moves with the DCO off, no strobe");

    // enable rising
    apply(5'd9, 1'b1);
    check(enable === 1'b1 && byp === 1'b1, "strobe rises at the edge that enables the DCO");
    measure(100);
    check(high_edges == 64, $sformatf("strobe after the enable is 64 cycles (%0d)", high_edges));
    check(unsettled_edges == 80, $sformatf("a count may start 80 edges after the enable (%0d)", unsettled_edges));

    // coarse change, one band up
    apply(5'd10, 1'b1);
    check(coarse == 5'd10 && byp === 1'b1, "strobe rises at the edge that applies the new band");
    measure(40);
    check(high_edges == 16, $sformatf("strobe after a band change is 16 cycles (%0d)", high_edges));
    check(unsettled_edges == 32, $sformatf("a count may start 32 edges after a band change (%0d)", unsettled_edges));

    // a change in the middle of the strobe restarts both counts
    apply(5'd12, 1'b1);
    repeat (10) @(posedge clk) #1;
    apply(5'd11, 1'b1);
    measure(40);
    check(high_edges == 16, $sformatf("a second change restarts the strobe (%0d)", high_edges));
    check(unsettled_edges == 32, $sformatf("and the wait (%0d)", unsettled_edges));

    // a move's table load, eight bands down, gets the start's strobe and wait
    load_next = 1'b1;
    apply(5'd3, 1'b1);
    load_next = 1'b0;
    check(coarse == 5'd3 && byp === 1'b1, "strobe rises at the edge that applies the loaded band");
    measure(100);
    check(high_edges == 64, $sformatf("strobe after a table load is 64 cycles (%0d)", high_edges));
    check(unsettled_edges == 80, $sformatf("a release may come 80 edges after a table load (%0d)", unsettled_edges));

    // a load of the same band is no change
    load_next = 1'b1;
    apply(5'd3, 1'b1);
    load_next = 1'b0;
    check(byp === 1'b0 && settled === 1'b1, "a table load of the live band: no strobe, still settled");
    apply(5'd11, 1'b1);
    measure(40);

    // a code that does not change gives nothing
    apply(5'd11, 1'b1);
    check(byp === 1'b0 && settled === 1'b1, "the same code again: no strobe, still settled");

    // a quiet step in lock: no strobe, no wait
    in_lock = 1'b1;
    quiet = 1'b1;
    apply(5'd12, 1'b1);
    quiet = 1'b0;
    check(coarse == 5'd12 && byp === 1'b0 && settled === 1'b1, "a quiet step in lock applies without the strobe");
    measure(40);
    check(high_edges == 0 && unsettled_edges == 1, "and without the wait");

    // quiet asks for nothing outside lock
    in_lock = 1'b0;
    quiet = 1'b1;
    apply(5'd13, 1'b1);
    quiet = 1'b0;
    check(coarse == 5'd13 && byp === 1'b1, "a quiet step outside lock is strobed");
    measure(40);
    check(high_edges == 16 && unsettled_edges == 32, "strobed quiet step: 16 cycles, wait 32");

    // quiet with no new code is no change either
    in_lock = 1'b1;
    quiet = 1'b1;
    apply(5'd13, 1'b1);
    quiet = 1'b0;
    check(byp === 1'b0 && settled === 1'b1, "quiet with the same code: nothing");

    // lock ends while the band still drifts: the strobe settles it then
    quiet = 1'b1;
    apply(5'd14, 1'b1);
    quiet = 1'b0;
    repeat (100) @(posedge clk) #1;
    check(byp === 1'b0 && settled === 1'b1, "a drifting band in lock gets no strobe");
    in_lock = 1'b0;
    #1 check(settled === 1'b0, "settled drops when lock ends on a drifting band");
    @(posedge clk) #1;
    check(byp === 1'b1 && coarse == 5'd14, "strobe from the edge after lock ends");
    measure(40);
    check(high_edges == 16 && unsettled_edges == 32, "strobe at the end of lock: 16 cycles, wait 32");
    measure(40);
    check(high_edges == 0 && unsettled_edges == 1, "only once");

    // a strobed change clears the drift, so the end of lock gives nothing more
    in_lock = 1'b1;
    quiet = 1'b1;
    apply(5'd15, 1'b1);
    quiet = 1'b0;
    in_lock = 1'b0;
    apply(5'd17, 1'b1);
    check(byp === 1'b1, "a strobed change after a quiet one");
    measure(40);
    check(high_edges == 16 && unsettled_edges == 32, "strobed change after a quiet one: 16 cycles, wait 32");
    measure(40);
    check(high_edges == 0, "no second strobe for the old drift");

    // a drift held through standby is strobed by the restart
    in_lock = 1'b1;
    quiet = 1'b1;
    apply(5'd16, 1'b1);
    quiet = 1'b0;
    enable_next = 1'b0;
    @(posedge clk) #1;
    in_lock = 1'b0;
    measure(40);
    check(high_edges == 0, "no strobe for the drift with the DCO stopped");
    apply(5'd16, 1'b1);
    check(byp === 1'b1, "the restart strobes the held band");
    measure(100);
    check(high_edges == 64 && unsettled_edges == 80, "restart after a drift: 64 cycles, wait 80");
    measure(40);
    check(high_edges == 0, "and the drift is cleared");

    // stopping the DCO during a strobe drops it at once
    apply(5'd3, 1'b1);
    repeat (5) @(posedge clk) #1;
    enable_next = 1'b0;
    @(posedge clk) #1;
    check(byp === 1'b0 && enable === 1'b0, "the strobe falls with the enable");
    measure(40);
    check(high_edges == 0, "no strobe in standby");

    // restart at a new code: one strobe from the enable
    apply(5'd20, 1'b1);
    check(byp === 1'b1 && coarse == 5'd20, "restart at a new code strobes at its enable edge");
    measure(100);
    check(high_edges == 64 && unsettled_edges == 80, "restart strobe 64 cycles, wait 80");

    // a band change inside a start's wait keeps the longer wait, and one late in it gets its own 16 and 32
    enable_next = 1'b0;
    @(posedge clk) #1;
    apply(5'd7, 1'b1);
    repeat (4) @(posedge clk) #1;
    apply(5'd8, 1'b1);
    measure(100);
    check(high_edges == 59 && unsettled_edges == 75,
          $sformatf("a band change 5 edges into a start ends with the start (%0d, %0d)", high_edges, unsettled_edges));
    enable_next = 1'b0;
    @(posedge clk) #1;
    apply(5'd7, 1'b1);
    repeat (55) @(posedge clk) #1;
    apply(5'd8, 1'b1);
    measure(100);
    check(high_edges == 16 && unsettled_edges == 32,
          $sformatf("a band change 56 edges into a start gets 16 and 32 (%0d, %0d)", high_edges, unsettled_edges));

    // charging with the DCO off: the strobe follows charge_next a cycle later
    enable_next = 1'b0;
    @(posedge clk) #1;
    charge_next = 1'b1;
    check(byp === 1'b0, "charge is registered, no strobe before the next edge");
    @(posedge clk) #1;
    check(byp === 1'b1 && enable === 1'b0, "strobe high with the DCO off while charging");
    measure(20);
    check(high_edges == 20, "strobe held as long as charging lasts");
    charge_next = 1'b0;
    @(posedge clk) #1;
    check(byp === 1'b0, "strobe falls one edge after charging ends");

    // reset in the middle of a strobe
    apply(5'd21, 1'b1);
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b0;
    #1 check(byp === 1'b0 && enable === 1'b0 && coarse == 5'd16, "a reset clears the strobe at once");
    #20 rst_n = 1'b1;

    summary("coarse_bypass");
  end

endmodule
