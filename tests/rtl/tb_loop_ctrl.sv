// Reset and sequencing bench of the loop_ctrl co-simulation wrapper
`timescale 1ps/1ps

module tb_loop_ctrl;

  logic ref_clk = 1'b0, div = 1'b0, sign = 1'b0;
  logic rst_n;  // unknown until the first event, as at the start of a co-simulation
  logic [15:0] q = '0;
  logic [19:0] din;
  logic [23:0] dout, dout_bad, dout_frozen, dout_started, dout_preset, dout_dithered;

  assign din = {rst_n, q, sign, div, ref_clk};

  // The word sequence below is not a closed loop, so the dither is off where a
  // check expects the code to stay near its preset.
  loop_ctrl #(.COARSE_PRESET(21), .ACC_PRESET(140 << 20), .RATIO(10), .DITHER(0)) u_nominal (.din, .dout);
  loop_ctrl #(.ACC_PRESET(90 << 20), .RATIO(5), .C_PRESET(100), .DITHER(0)) u_bad (.din, .dout(dout_bad));
  loop_ctrl #(.ACC_PRESET(77 << 20), .FREEZE(1)) u_frozen (.din, .dout(dout_frozen));
  loop_ctrl #(.COARSE_PRESET(21), .ACC_PRESET(140 << 20), .RATIO(10)) u_dithered (.din, .dout(dout_dithered));
  // started in lock: 200.75, gains as the normalization gives them at N = 10
  loop_ctrl #(.ACC_PRESET(150 << 20), .PRESET_GAINS(1), .WARMUP(1), .KP_PRESET(32634), .KI_PRESET(7180),
              .DITHER(0)) u_preset (.din, .dout(dout_preset));
  loop_ctrl #(.ACC_PRESET((200 << 20) + (3 << 18)), .START_LOCKED(1), .WARMUP(2),
              .KP_PRESET(32634), .KI_PRESET(7180), .LOCK_PRESET(1), .DITHER(0)) u_started (.din, .dout(dout_started));

  // dither values seen after the release
  logic [7:0] dither_seen = '0;
  always @(posedge ref_clk)
    if (dout_dithered[17] === 1'b1)
      dither_seen[dout_dithered[22:20]] <= 1'b1;

  always #5000 ref_clk = ~ref_clk;

  `include "check.svh"

  // Every output must be known at every edge of ref, in reset too. Each
  // vector is tested on its own because Icarus 13 reports false unknowns
  // for $isunknown of a concatenation.
  int unknown = 0;
  always @(ref_clk)
    if (($isunknown(dout) || $isunknown(dout_bad) || $isunknown(dout_frozen) || $isunknown(dout_started)
        || $isunknown(dout_preset) || $isunknown(dout_dithered))
        && $time > 0) unknown++;

  // a locked divided clock: one edge 20 ps after each rising edge of ref
  always @(posedge ref_clk)
    if (dout[17] === 1'b1) begin
      #20 div = 1'b1;
      #3000 div = 1'b0;
    end

  int reset_time = -1, release_time = -1, started_release = -1, lock_time = -1, cycles = 0;
  always @(posedge dout[17]) release_time = $time;
  always @(posedge dout_started[17]) started_release = $time;
  always @(posedge dout[19]) lock_time = $time;

  initial begin
    // hold reset for ten cycles with the word at its far end
    sign = 1'b1;
    q = 16'hffff;
    #1 rst_n = 1'b0;
    #100000;
    check(dout[7:0] == 8'd140 && dout[12:8] == 5'd21 && dout[16:13] == 4'd10,
          "presets on the outputs in reset");
    check(dout[17] === 1'b0 && dout[18] === 1'b0 && dout[19] === 1'b0, "run low, DCO off, no lock in reset");
    check(dout[23] === 1'b0 && dout_dithered[22:20] === 3'd0, "gate closed and no dither in reset");
    check(dout_started[23] === 1'b1, "started in lock: gate open");
    check(dout_bad[16:13] == 4'd5 && dout_frozen[7:0] == 8'd77, "per-instance presets");
    check(dout_started[7:0] == 8'd201 && dout_started[19] === 1'b1 && dout_started[18] === 1'b1,
          "started in lock: code 200.75 rounds up, flag set, DCO on in reset");

    // release between edges, as the deck does
    #2500 rst_n = 1'b1;
    reset_time = $time;
    while (dout[17] !== 1'b1 && cycles < 200) begin
      @(posedge ref_clk) #1;
      cycles++;
    end
    check(dout[17] === 1'b1 && cycles <= 55, $sformatf("run rises %0d cycles after reset", cycles));
    check(dout[18] === 1'b1, "DCO enabled before the release");
    check(release_time % 10000 == 5000, "run rises on a rising edge of ref");
    check(dout_bad[17] === 1'b1 && dout_frozen[17] === 1'b1, "all instances release");
    check(started_release > reset_time && started_release - reset_time < 40000, "started in lock: released within four cycles");
    check(u_started.boost === 1'b0 && u_nominal.boost === 1'b1, "gear shift only on a cold release");
    check(u_preset.boost === 1'b1 && u_preset.kp == 20'd32634, "preset gains: gear shift, gains as given");

    // in lock the word dithers at k = 0
    q = '0;
    repeat (120) begin
      @(negedge ref_clk) sign = ~sign;
    end
    check(dout[19] === 1'b1, "lock with k = 0 and a running divider");
    check(dout_bad[19] === 1'b0, "failed calibration never flags lock");
    check(dout_frozen[7:0] == 8'd77, "frozen fine code stays at its preset");
    check(dout[7:0] >= 8'd139 && dout[7:0] <= 8'd141, "fine code dithers around its preset");
    check(dout_started[7:0] >= 8'd199 && dout_started[7:0] <= 8'd202, "started in lock: code dithers around 200.75");
    check(dout_started[19] === 1'b1, "started in lock: flag kept");
    check(dout_preset[19] === 1'b1, "preset gains: lock from the detector");
    check(dout[23] === 1'b1 && dout_bad[23] === 1'b0, "gate follows the lock flag");
    check(dither_seen == 8'hff, $sformatf("every dither value after the release (seen %b)", dither_seen));
    check(dout[22:20] === 3'd0, "no dither with DITHER = 0");
    $display("release at %0t ps, lock at %0t ps", release_time, lock_time);

    // the frozen filter ignores a saturated word
    sign = 1'b1;
    q = 16'hffff;
    repeat (10) @(posedge ref_clk);
    check(dout_frozen[7:0] == 8'd77, "frozen filter ignores the word");
    check(dout[19] === 1'b0, "saturated word drops lock");

    check(unknown == 0, $sformatf("%0d edges with unknown outputs", unknown));
    summary("tb_loop_ctrl");
  end

endmodule
