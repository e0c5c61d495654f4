// Sequence bench of whelk_ctrl around a behavioural DCO, divider and TDC
`timescale 1ns/1fs

module tb_whelk_ctrl;

  `include "ctrl_bench.svh"

  // watchers: unknown outputs, gate only with lock, stale words
  bit watching = 1'b0;
  int unknown_cycles = 0, gate_without_lock = 0, stale_updates = 0;
  realtime first_divided = 0.0;
  bit divided_since_release = 1'b0;

  always @(posedge div_run) divided_since_release = 1'b0;
  always @(posedge div)
    if (div_run === 1'b1 && !divided_since_release) begin
      divided_since_release = 1'b1;
      first_divided = $realtime;
    end

  always @(posedge clk_ref)
    if (watching) begin
      if ($isunknown(reg_rdata) || $isunknown(coarse) || $isunknown(fine) || $isunknown(ratio)
          || $isunknown(dither) || $isunknown({bias_en, dco_en, div_run, gate, lock, cal_fail}))
        unknown_cycles++;
      if (gate === 1'b1 && lock !== 1'b1)
        gate_without_lock++;
      // the word applied now was sampled one period ago
      if (dut.u_pi_filter.enable === 1'b1
          && (!divided_since_release || first_divided > $realtime - 10.0 + 2.0))
        stale_updates++;
    end

  // with +states, the sequencer's steps of the first cold start
  realtime released_at = 0.0;
  bit first_start = 1'b1;

  always @(dut.state)
    if (first_start && $test$plusargs("states") && rst_n === 1'b1)
      $display("  %0d cycles: %s", int'(($realtime - released_at) / 10.0), dut.state.name());

  always @(posedge lock) first_start = 1'b0;
  always @(posedge rst_n) released_at = $realtime;

  // a search while this is set is a failure of a restart from stored codes
  bit restart_only = 1'b0;
  int searches_in_restart = 0;
  int tdc_runs = 0;
  always @(posedge clk_ref) begin
    if (restart_only && dut.state == dut.SEARCH)
      searches_in_restart++;
    if (dut.tdc_start === 1'b1)
      tdc_runs++;
  end

  // releases and tracking holds in acquisition
  int cycle = 0, first_release = 0, rereleases = 0, held_cycles = 0, unheld_cycles = 0, search_at = 0;
  logic [3:0] state_before;
  logic retrack_before = 1'b0;

  always @(posedge clk_ref) begin
    #1;
    cycle++;
    if (state_before == dut.HOLD && dut.state == dut.ACQUIRE)
      if (retrack_before)
        rereleases++;
      else
        first_release = cycle;
    if (dut.state == dut.HOLD && dut.retrack)
      if (div_run === 1'b0)
        held_cycles++;
      else
        unheld_cycles++;
    if (dut.state == dut.SEARCH && state_before != dut.SEARCH)
      search_at = cycle;
    state_before = dut.state;
    retrack_before = dut.retrack;
  end

  task automatic clear_releases;
    first_release = 0;
    rereleases = 0;
    held_cycles = 0;
    unheld_cycles = 0;
    search_at = 0;
  endtask

  logic [15:0] value;
  int cycles, coarse_before, pulses, bad_cycles, losses;
  bit locked_once;
  real dco_mhz;
  realtime gate_fall, dco_fall;

  // slow drift of the plant until the locked fine code reaches a target
  task automatic drift_to_fine(input int target);
    for (int i = 0; i < 400 && lock === 1'b1 && (int'(fine) - target > 2 || target - int'(fine) > 2); i++) begin
      plant.drift_mhz = plant.drift_mhz + (int'(fine) > target ? 0.25 : -0.25);
      repeat (10) @(posedge clk_ref);
    end
    repeat (100) @(posedge clk_ref);
  endtask

  task automatic sleep_and_wake(input real drift_step_mhz, output int cycles);
    @(posedge clk_ref) #1 standby = 1'b1;
    wait (dco_en === 1'b0);
    repeat (10) @(posedge clk_ref);
    plant.drift_mhz = plant.drift_mhz + drift_step_mhz;
    searches_in_restart = 0;
    restart_only = 1'b1;
    #1 standby = 1'b0;
    wait_lock(4400, cycles);
    restart_only = 1'b0;
  endtask

  task automatic reset_dut;
    watching = 1'b0;
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    #1 rst_n = 1'b1;
    watching = 1'b1;
  endtask

  initial begin
    #2 rst_n = 1'b0;
    #1;
    // Icarus can report unknowns in a concatenation of known vectors, so
    // each vector is tested on its own.
    check(!$isunknown(coarse) && !$isunknown(fine) && !$isunknown(ratio) && !$isunknown(dither)
          && !$isunknown(reg_rdata) && !$isunknown({bias_en, dco_en, div_run, gate, lock, cal_fail}),
          "outputs known in reset");

    // cold start at N = 10
    reset_dut();
    wait_lock(4400, cycles);
    $display("cold start at N = 10: lock after %0d cycles", cycles);
    check(cycles <= 4000, "cold start at N = 10 locks within 4000 cycles");
    check(cal_fail === 1'b0, "no cal_fail at N = 10");
    repeat (4) @(posedge clk_ref);
    check(gate === 1'b1, "gate open in lock");
    settle_and_measure(dco_mhz);
    $display("  DCO %0.2f MHz, coarse %0d, fine %0d", dco_mhz, coarse, fine);
    check(near(dco_mhz, 1000.0, 0.002), "locked at 1.0 GHz");
    read_register(R_CAL, value);
    $display("  r %0d (design 3146), hits %0d of %0d", value, dut.tdc_hits, dut.tdc_samples);
    check(near(real'(value), 3146.0, 0.15), "TDC step within 15% of 30 ps");
    read_register(C_CAL, value);
    $display("  c %0d (law 9395)", value);
    check(near(real'(value), 9395.0, 0.08), "DCO gain within 8% of 0.28 MHz a code");
    read_register(SPACING, value);
    $display("  spacing %0d (law 125)", value);
    check(near(real'(value), 125.0, 0.1), "band spacing within 10% of 125 codes");

    // move to N = 5 with no stored entry: full calibration there
    write_register(CONTROL, DITHER_ON | 16'd0);
    repeat (2) @(posedge clk_ref);
    check(gate === 1'b0 && lock === 1'b0, "move closes the gate and drops lock");
    wait_lock(4400, cycles);
    $display("move to N = 5 by calibration: lock after %0d cycles", cycles);
    check(cycles <= 4000 && ratio == 4'd5, "lock at N = 5");
    settle_and_measure(dco_mhz);
    $display("  DCO %0.2f MHz, coarse %0d, fine %0d", dco_mhz, coarse, fine);
    check(near(dco_mhz, 500.0, 0.002), "locked at 0.5 GHz");

    // back to N = 10 from the stored entry
    restart_only = 1'b1;
    write_register(CONTROL, DITHER_ON | 16'd5);
    repeat (2) @(posedge clk_ref);
    wait_lock(4400, cycles);
    $display("move to N = 10 from stored codes: lock after %0d cycles", cycles);
    check(cycles <= 500, "move from stored codes locks within 5 us");
    settle_and_measure(dco_mhz);
    check(near(dco_mhz, 1000.0, 0.002), "back at 1.0 GHz");

        // standby: gate first, then DCO and divider, then the clock
    @(posedge clk_ref) #1 standby = 1'b1;
    @(negedge gate) gate_fall = $realtime;
    @(negedge dco_en) dco_fall = $realtime;
    check(dco_fall > gate_fall && div_run === 1'b0, "standby closes the gate before stopping DCO and divider");
    repeat (4) @(posedge clk_ref);
    check(dut.clk === 1'b0, "controller clock gated in standby");
    begin : gated
      pulses = 0;
      fork
        forever @(posedge dut.clk) pulses++;
        repeat (50) @(posedge clk_ref);
      join_any
      disable fork;
      check(pulses == 0, "no controller clock pulses in standby");
    end

    // wake 1% away, as a 10 degree drift would move the codes
    plant.drift_mhz = -10.0;
    #1 standby = 1'b0;
    wait_lock(4400, cycles);
    $display("wake with a 1%% drift: lock after %0d cycles", cycles);
    check(cycles <= 500, "wake locks within 5 us");
    settle_and_measure(dco_mhz);
    check(near(dco_mhz, 1000.0, 0.002), "wake at 1.0 GHz");
    check(searches_in_restart == 0, "no band search in a move or wake from stored codes");
    restart_only = 1'b0;

    // slow drift in lock: band tracking keeps lock across a band step
    coarse_before = coarse;
    for (int i = 0; i < 100 && coarse == coarse_before; i++) begin
      plant.drift_mhz = plant.drift_mhz - 0.5;
      repeat (20) @(posedge clk_ref);
      check(lock === 1'b1, "lock held while drifting");
    end
    $display("drift of %0.1f MHz: coarse %0d to %0d, fine %0d", plant.drift_mhz, coarse_before, coarse, fine);
    check(coarse == coarse_before + 1, "band tracking stepped the coarse code up");
    bad_cycles = 0;
    repeat (6000) @(posedge clk_ref)
      if (lock !== 1'b1 || dco_byp !== 1'b0) bad_cycles++;
    check(bad_cycles == 0, "lock held and no strobe while the band glides after the step");

    // a step the fine range can't absorb rails the integrator and drops lock,
    // and the new search starts from the live band without a TDC calibration
    tdc_runs = 0;
    plant.drift_mhz = plant.drift_mhz + 45.0;
    cycles = 0;
    while (lock === 1'b1 && cycles < 2000) begin
      @(posedge clk_ref);
      cycles++;
    end
    check(lock === 1'b0 && gate === 1'b0, "a 4.5% step drops lock and closes the gate");
    wait_lock(4000, cycles);
    $display("search after a loss: lock after %0d cycles, coarse %0d", cycles, coarse);
    check(lock === 1'b1 && tdc_runs == 0, "the search after a loss locks again without a TDC calibration");
    settle_and_measure(dco_mhz);
    check(near(dco_mhz, 1000.0, 0.002), "relocked at 1.0 GHz");

    // A wake 6% away rails the fine code. Band tracking holds the divider,
    // reloads the integrator a band over and releases again, and the loop
    // locks within 5 us of the wake's release without a search.
    @(posedge clk_ref) #1 standby = 1'b1;
    wait (dco_en === 1'b0);
    plant.drift_mhz = plant.drift_mhz - 60.0;
    searches_in_restart = 0;
    restart_only = 1'b1;
    clear_releases();
    #1 standby = 1'b0;
    wait_lock(6000, cycles);
    restart_only = 1'b0;
    $display("wake 6%% away: lock after %0d cycles, %0d cycles after the release, %0d re-releases",
             cycles, cycle - first_release, rereleases);
    check(lock === 1'b1 && searches_in_restart == 0 && rereleases >= 1 && cycle - first_release <= 500,
          "a wake 6% away locks through tracking steps within 5 us of its release without a search");
    check(held_cycles > 0 && unheld_cycles == 0, "the divider is held through each tracking step");
    settle_and_measure(dco_mhz);
    check(near(dco_mhz, 1000.0, 0.002), "wake through tracking steps ends at 1.0 GHz");

    // Five bands away the re-releases can't reach lock in time. The time-out
    // counts acquisition cycles from the wake's release on, across the
    // re-releases and their holds, and the search follows.
    @(posedge clk_ref) #1 standby = 1'b1;
    wait (dco_en === 1'b0);
    plant.drift_mhz = plant.drift_mhz - 175.0;
    searches_in_restart = 0;
    restart_only = 1'b1;
    clear_releases();
    #1 standby = 1'b0;
    wait (dut.state == dut.SEARCH);
    #2;
    $display("wake 17.5%% away: search %0d cycles after the release, %0d of them held in %0d re-releases",
             search_at - first_release, held_cycles, rereleases);
    check(rereleases >= 1 && held_cycles > 0 && search_at - first_release >= 499 && search_at - first_release <= 503,
          "a wake with no lock searches 500 cycles after its release, the holds of its re-releases included");
    wait_lock(6000, cycles);
    restart_only = 1'b0;
    $display("  lock after %0d cycles", cycles);
    check(searches_in_restart > 0 && lock === 1'b1, "the search after the time-out locks");
    settle_and_measure(dco_mhz);
    check(near(dco_mhz, 1000.0, 0.002), "wake search ends at 1.0 GHz");

    // codes stored near both ends of the tracking window, woken 1% further
    // out: the write-back re-centres them, so the wake still locks in 5 us
    drift_to_fine(218);
    $display("stored near the top: coarse %0d, fine %0d", coarse, fine);
    check(lock === 1'b1 && fine >= 8'd205 && fine <= 8'd224, "locked near fine 218");
    sleep_and_wake(-10.0, cycles);
    $display("  wake 1%% slower: lock after %0d cycles, coarse %0d, fine %0d", cycles, coarse, fine);
    check(cycles <= 500 && searches_in_restart == 0, "wake from codes stored near fine 224 locks within 5 us");
    drift_to_fine(38);
    $display("stored near the bottom: coarse %0d, fine %0d", coarse, fine);
    check(lock === 1'b1 && fine >= 8'd32 && fine <= 8'd50, "locked near fine 38");
    sleep_and_wake(10.0, cycles);
    $display("  wake 1%% faster: lock after %0d cycles, coarse %0d, fine %0d", cycles, coarse, fine);
    check(cycles <= 500 && searches_in_restart == 0, "wake from codes stored near fine 32 locks within 5 us");

    check(unknown_cycles == 0, "no unknown output after reset");
    check(gate_without_lock == 0, "gate never open without lock");
    check(stale_updates == 0, "no TDC word from before the first divided edge reaches the filter");

    // cold start at N = 5, point written before the DCO starts
    plant.drift_mhz = 0.0;
    reset_dut();
    write_register(CONTROL, DITHER_ON | 16'd0);
    wait_lock(4400, cycles);
    $display("cold start at N = 5: lock after %0d cycles", cycles);
    check(cycles <= 4000, "cold start at N = 5 locks within 4000 cycles");
    settle_and_measure(dco_mhz);
    $display("  DCO %0.2f MHz, coarse %0d, fine %0d", dco_mhz, coarse, fine);
    check(near(dco_mhz, 500.0, 0.002), "cold start locked at 0.5 GHz");

    // Band tracking in acquisition after a cold start. In this plant the
    // band choice leaves no preset below fine 65, so the plant is made 20 MHz
    // faster while the divider is held for the first release, which moves the
    // code that hits 1.0 GHz to about fine 20. Tracking must step the band
    // down, hold the divider, release again and lock within 5 us of the
    // first release, and lock must then hold.
    reset_dut();
    clear_releases();
    wait (dut.state == dut.NORM_WAIT);
    $display("cold start with a drift at the release: preset %0d", dut.preset_raw);
    plant.drift_mhz = 20.0;
    wait_lock(4400, cycles);
    $display("  lock %0d cycles after the first release, %0d re-releases, coarse %0d, fine %0d",
             cycle - first_release, rereleases, coarse, fine);
    check(lock === 1'b1 && rereleases >= 1 && cycle - first_release <= 500,
          "tracking in acquisition re-releases and locks within 500 cycles of the first release");
    check(held_cycles > 0 && unheld_cycles == 0, "the divider is held through the tracking step");
    losses = 0;
    repeat (2000) @(posedge clk_ref)
      if (lock !== 1'b1) losses++;
    check(losses == 0, "no loss of lock after the tracking step");
    settle_and_measure(dco_mhz);
    check(near(dco_mhz, 1000.0, 0.002), "locked at 1.0 GHz after the tracking step");
    plant.drift_mhz = 0.0;

    // dead fine DAC: c = 0, park
    plant.fine_mhz = 0.0;
    reset_dut();
    wait_lock(4000, cycles);
    check(cal_fail === 1'b1 && lock === 1'b0 && gate === 1'b0, "dead fine DAC raises cal_fail and never locks");
    check(coarse == 5'd0 && fine == 8'd0 && div_run === 1'b0, "parked at safe codes");
    plant.fine_mhz = 0.28;

    // no band reaches 1.0 GHz
    plant.scale = 0.6;
    reset_dut();
    wait_lock(4000, cycles);
    check(cal_fail === 1'b1 && lock === 1'b0, "target above the DCO range raises cal_fail");
    read_register(STATUS, value);
    check(value[5] === 1'b1, "status names the band failure");
    plant.scale = 1.0;

    // no TDC word ever in range
    plant.tdc_dead = 1'b1;
    reset_dut();
    wait_lock(4000, cycles);
    check(cal_fail === 1'b1 && lock === 1'b0, "TDC with no code in range raises cal_fail");
    read_register(STATUS, value);
    check(value[6] === 1'b1, "status names the gain failure");
    plant.tdc_dead = 1'b0;

    check(unknown_cycles == 0, "no unknown output in the failure cases");
    check(gate_without_lock == 0, "gate stays closed in the failure cases");
    summary("tb_whelk_ctrl");
  end

endmodule
