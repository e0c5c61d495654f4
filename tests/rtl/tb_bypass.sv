// Coarse-filter bypass of whelk_ctrl: the strobe on every kind of band change, quiet tracking steps in lock, and the waits
`timescale 1ns/1fs

module tb_bypass;

  `include "ctrl_bench.svh"

  localparam int BYPASS_CYCLES = 16;
  localparam int COARSE_SETTLE_CYCLES = 32;
  localparam int ENABLE_BYPASS_CYCLES = 64;
  localparam int ENABLE_SETTLE_CYCLES = 80;

  // kinds of change, by the sequence that made it
  typedef enum int {
    COLD_START, SEARCH_STEP, TDC_OFFSET, BAND_CHOICE, TRACK, MOVE, WAKE, FILL, RESTORE, LOSS_SEARCH, DRIFT_END, KINDS
  } kind_t;

  int strobes [KINDS];
  string kind_names [KINDS] = '{"cold start enable", "band search step", "TDC calibration offset",
                                "band choice after the calibrations", "band tracking step in acquisition",
                                "move between points", "wake", "table fill", "restore", "search after a loss",
                                "end of lock on a drifting band"};

  // sequencer history: what the entry of the last table read came from
  typedef enum int {FROM_MOVE, FROM_SLEEP, FROM_RESTORE, FROM_OTHER} origin_t;
  origin_t origin = FROM_OTHER;
  logic [3:0] state_before;

  function automatic kind_t kind_of(input logic [3:0] sequencer);
    if (sequencer == dut.DCO_START)
      return COLD_START;
    // A tracking step in acquisition and the band choice reach the coarse
    // pins a cycle after the sequencer has left for HOLD and the step's
    // GAIN_CAL.
    if (sequencer == dut.HOLD && dut.retrack)
      return TRACK;
    if (sequencer == dut.GAIN_CAL && dut.stepping)
      return BAND_CHOICE;
    if (sequencer == dut.HOLD)
      case (origin)
        FROM_MOVE: return MOVE;
        FROM_SLEEP: return WAKE;
        FROM_RESTORE: return RESTORE;
        default: return BAND_CHOICE;
      endcase
    if (sequencer == dut.TDC_CAL)
      return TDC_OFFSET;
    if (sequencer == dut.NORMALIZE || sequencer == dut.NORM_WAIT)
      return BAND_CHOICE;
    if (sequencer == dut.ACQUIRE || sequencer == dut.LOCKED)
      return TRACK;
    if (dut.filling)
      return FILL;
    if (dut.linear_search)
      return LOSS_SEARCH;
    return SEARCH_STEP;
  endfunction

  // Every cycle, the strobe must be exactly 16 cycles from the last strobed
  // change while the DCO runs (64 from a start or a move's table load), and
  // low otherwise. since_change counts rising edges from the edge that
  // applied the change. A one-band step applied in
  // lock is quiet and gets no strobe, and the band then drifts until lock
  // ends, when the strobe must rise on the next edge.
  int since_change = 1000, since_start = 1000, since_load = 1000, wrong_strobe = 0, strobes_in_standby = 0, unknown_strobe = 0;
  int charging_cycles = 0;
  bit charging, loaded = 1'b0;
  int quiet_steps = 0, glide_counts = 0;
  bit drifting = 1'b0;
  logic [4:0] band_delta;
  int early_search = 0, early_gain = 0, early_tdc = 0, early_release = 0, early_track = 0, track_counts = 0;
  int searches_counted = 0, chord_windows = 0, step_windows = 0, tdc_runs = 0, releases = 0, track_steps = 0;
  int track_spacing_min = 100000, last_track = -1, cycle = 0;
  logic [4:0] last_coarse = 5'd16;
  logic last_enable = 1'b0;
  logic [1:0] last_search_window = '0, last_chord_window = '0, last_step_window = '0;
  logic [2:0] last_tdc_state = '0;
  bit in_reset = 1'b0;
  int strobe_in_reset = 0;

  always @(posedge clk_ref) begin
    #1;
    cycle++;
    if ($isunknown(dco_byp)) unknown_strobe++;
    if (rst_n !== 1'b1) begin
      if (dco_byp !== 1'b0) strobe_in_reset++;
      since_change = 1000;
      since_start = 1000;
      since_load = 1000;
    end else begin
      band_delta = coarse - last_coarse;
      if (dco_en === 1'b1 && last_enable === 1'b1 && state_before == dut.LOCKED
          && (band_delta == 5'd1 || band_delta == 5'd31)) begin
        quiet_steps++;
        drifting = 1'b1;
        if (since_change < 1000) since_change++;
      end else if (dco_en === 1'b1 && (last_enable !== 1'b1 || coarse != last_coarse)) begin
        since_change = 0;
        drifting = 1'b0;
        strobes[kind_of(state_before)]++;
        loaded = last_enable === 1'b1 && state_before == dut.HOLD;
      end else if (dco_en === 1'b1 && drifting && state_before != dut.LOCKED) begin
        since_change = 0;
        drifting = 1'b0;
        strobes[DRIFT_END]++;
      end else if (since_change < 1000) begin
        since_change++;
      end
      if (loaded)
        since_load = 0;
      else if (since_load < 1000)
        since_load++;
      loaded = 1'b0;
      if (dco_en === 1'b1 && last_enable !== 1'b1)
        since_start = 0;
      else if (since_start < 1000)
        since_start++;
      charging = state_before === dut.BIAS_WAIT || state_before === dut.RESTORE;
      if (charging && dco_byp === 1'b1) charging_cycles++;
      if (dco_byp !== (charging || dco_en === 1'b1 && (since_change < BYPASS_CYCLES || since_start < ENABLE_BYPASS_CYCLES
                                                         || since_load < ENABLE_BYPASS_CYCLES)))
        wrong_strobe++;
      if (standby === 1'b1 && dco_en === 1'b0 && !charging && dco_byp !== 1'b0) strobes_in_standby++;

      // counts and decisions on the new band
      if (dut.u_band_search.u_window.state == 2'd2 && last_search_window == 2'd1) begin
        searches_counted++;
        if (since_change < COARSE_SETTLE_CYCLES) early_search++;
      end
      if (dut.u_gain_cal.u_chord_window.state == 2'd2 && last_chord_window == 2'd1) begin
        chord_windows++;
        if (since_change < COARSE_SETTLE_CYCLES) early_gain++;
      end
      if (dut.u_gain_cal.u_step_window.state == 2'd2 && last_step_window == 2'd1) begin
        step_windows++;
        if (since_change < COARSE_SETTLE_CYCLES) early_gain++;
      end
      if (dut.u_tdc_cal.state == 3'd2 && last_tdc_state == 3'd1) begin
        tdc_runs++;
        if (since_change < COARSE_SETTLE_CYCLES) early_tdc++;
      end
      if (dut.state == dut.ACQUIRE && state_before == dut.HOLD) begin
        releases++;
        if (since_change < COARSE_SETTLE_CYCLES || since_start < ENABLE_SETTLE_CYCLES || since_load < ENABLE_SETTLE_CYCLES)
          early_release++;
      end
      if (since_change < COARSE_SETTLE_CYCLES
          && (dut.u_band_track.high_count != 0 || dut.u_band_track.low_count != 0))
        track_counts++;
      // the count of the cycle that raised the step is cleared one edge late
      if (dut.gliding === 1'b1 && dut.quiet_step !== 1'b1
          && (dut.u_band_track.high_count != 0 || dut.u_band_track.low_count != 0))
        glide_counts++;
      if (dut.nudge === 1'b1) begin
        track_steps++;
        if (since_change < COARSE_SETTLE_CYCLES + 15) begin
          early_track++;
          $display("tracking step %0d edges after a change", since_change);
        end
        if (last_track >= 0 && cycle - last_track < track_spacing_min) track_spacing_min = cycle - last_track;
        last_track = cycle;
      end
    end
    last_coarse = coarse;
    last_enable = dco_en;
    last_search_window = dut.u_band_search.u_window.state;
    last_chord_window = dut.u_gain_cal.u_chord_window.state;
    last_step_window = dut.u_gain_cal.u_step_window.state;
    last_tdc_state = dut.u_tdc_cal.state;
    if (dut.state == dut.TABLE_READ && state_before != dut.TABLE_READ)
      if (state_before == dut.SLEEP)
        origin = FROM_SLEEP;
      else if (state_before == dut.RESTORE)
        origin = FROM_RESTORE;
      else
        origin = FROM_MOVE;
    state_before = dut.state;
  end

  // what a system saves once locked, and its restore
  typedef struct packed {
    logic [15:0] r, c, spacing, codes, fraction, kp_low, kp_high, ki_low, ki_high;
  } saved_t;

  task automatic save(output saved_t saved);
    read_register(R_CAL, saved.r);
    read_register(C_CAL, saved.c);
    read_register(SPACING, saved.spacing);
    write_register(TABLE_SELECT, 16'd5);
    read_register(TABLE_CODES, saved.codes);
    read_register(TABLE_ACC, saved.fraction);
    read_register(TABLE_KP_LOW, saved.kp_low);
    read_register(TABLE_KP_HIGH, saved.kp_high);
    read_register(TABLE_KI_LOW, saved.ki_low);
    read_register(TABLE_KI_HIGH, saved.ki_high);
  endtask

  task automatic restore(input saved_t saved);
    write_register(CONTROL, 16'h001D);
    write_register(R_CAL, saved.r);
    write_register(C_CAL, saved.c);
    write_register(SPACING, saved.spacing);
    write_register(TABLE_SELECT, 16'd5);
    write_register(TABLE_ACC, saved.fraction);
    write_register(TABLE_KP_LOW, saved.kp_low);
    write_register(TABLE_KP_HIGH, saved.kp_high);
    write_register(TABLE_KI_LOW, saved.ki_low);
    write_register(TABLE_KI_HIGH, saved.ki_high);
    write_register(TABLE_CODES, saved.codes & 16'h1FFF);
  endtask

  task automatic reset(input logic in_standby);
    standby = in_standby;
    #2 rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    #1 rst_n = 1'b1;
  endtask

  logic [15:0] value;
  saved_t saved;
  logic [15:0] count_zero, count_top;
  int chord_spread, glide_cycles;
  int cycles, coarse_before, steps_before, held_from, ends_before, searches_before, fine_before, stored_fine, unlocked, strobe_cycles, fine_low, fine_high;
  real dco_mhz;

  initial begin
    // A coarse filter that takes 12.7 us without the strobe (the fit at tt):
    // a count that started inside the wait would read a band that is still
    // moving. The bypass constant is short enough that a strobed tracking
    // step's phase hit (35 MHz for about tau_fast) stays inside the TDC range.
    plant.tau_fast_ns = 5.0;
    plant.tau_slow_ns = 12700.0;

    #2 rst_n = 1'b0;
    #1 check(dco_byp === 1'b0, "strobe low in reset");
    repeat (5) @(posedge clk_ref);

    // cold start at N = 10
    #1 rst_n = 1'b1;
    wait_lock(4400, cycles);
    $display("cold start at N = 10: lock after %0d cycles", cycles);
    // the release comes 3638 cycles after reset whatever the filter
    check(lock === 1'b1 && cycles <= 3740, "cold start locks within 102 cycles of the release with the slow filter");
    settle_and_measure(dco_mhz);
    check(near(dco_mhz, 1000.0, 0.002), "cold start at 1.0 GHz");
    read_register(C_CAL, value);
    $display("  c %0d (law 9395)", value);
    check(near(real'(value), 9395.0, 0.05), "c within 5% of the law with the slow filter");
    read_register(5'h05, count_zero);
    read_register(5'h06, count_top);
    chord_spread = int'(count_top) - int'(count_zero);
    read_register(SPACING, value);
    $display("  spacing %0d (law 125, %0d from the chord's %0d counts)", value, int'(9139.2 / real'(chord_spread) + 0.5),
             chord_spread);
    check(chord_spread >= 66 && chord_spread <= 81, "chord spread within two 128-cycle counts of the law's 73.1");
    check(near(real'(value), 9139.2 / real'(chord_spread), 0.05), "spacing within 5% of the law at the chord's spread with the slow filter");
    save(saved);

    // a move to a point without an entry calibrates, then a move back
    write_register(CONTROL, DITHER_ON | 16'd0);
    repeat (2) @(posedge clk_ref);
    wait_lock(4400, cycles);
    check(lock === 1'b1 && ratio == 4'd5, "move to N = 5 by calibration locks");
    write_register(CONTROL, DITHER_ON | 16'd5);
    repeat (2) @(posedge clk_ref);
    wait_lock(4400, cycles);
    $display("move to N = 10 from stored codes: lock after %0d cycles", cycles);
    check(lock === 1'b1 && cycles <= 500, "move from stored codes locks within 5 us");

    // standby and wake
    @(posedge clk_ref) #1 standby = 1'b1;
    wait (dco_en === 1'b0);
    repeat (40) @(posedge clk_ref);
    #1 check(dco_byp === 1'b0, "strobe low in standby");
    plant.drift_mhz = -10.0;
    standby = 1'b0;
    @(posedge dco_en) #1;
    check(dco_byp === 1'b1, "strobe high from the edge that restarts the DCO");
    wait_lock(4400, cycles);
    $display("wake with a 1%% drift: lock after %0d cycles", cycles);
    check(lock === 1'b1 && cycles <= 500, "wake locks within 5 us");

    // band tracking in lock over a slow drift: a quiet step, lock held
    // through the glide, and no count until the glide ends
    coarse_before = coarse;
    steps_before = quiet_steps;
    for (int i = 0; i < 400 && coarse == coarse_before; i++) begin
      plant.drift_mhz = plant.drift_mhz - 0.5;
      repeat (200) @(posedge clk_ref);
    end
    $display("drift of %0.1f MHz: coarse %0d to %0d", plant.drift_mhz, coarse_before, coarse);
    check(coarse == coarse_before + 1 && quiet_steps == steps_before + 1, "band tracking in lock stepped once, quietly");
    unlocked = 0;
    strobe_cycles = 0;
    fine_low = 255;
    fine_high = 0;
    repeat (6000) @(posedge clk_ref) begin
      if (lock !== 1'b1) unlocked++;
      if (dco_byp !== 1'b0) strobe_cycles++;
      if (fine < fine_low) fine_low = fine;
      if (fine > fine_high) fine_high = fine;
    end
    $display("  over the glide: fine %0d to %0d, band %0.3f", fine_low, fine_high, plant.band);
    check(unlocked == 0 && strobe_cycles == 0, "lock held through the glide without a strobe");
    check(fine_low > 50 && fine_high < 235, "the fine code stays off its rails through the glide");
    settle_and_measure(dco_mhz);
    check(near(dco_mhz, 1000.0, 0.002), "still at 1.0 GHz after the glide");

    // Standby 5 us into a glide: the strobe settles the drifting band before
    // the DCO stops, and the entry holds the new band with the integrator
    // where the glide would have taken it.
    coarse_before = coarse;
    steps_before = quiet_steps;
    for (int i = 0; i < 400 && quiet_steps == steps_before; i++) begin
      fine_before = fine;
      plant.drift_mhz = plant.drift_mhz - 0.5;
      repeat (200) @(posedge clk_ref);
    end
    check(quiet_steps == steps_before + 1 && coarse == coarse_before + 1, "a second quiet step over the drift");
    repeat (500) @(posedge clk_ref);
    ends_before = strobes[DRIFT_END];
    @(posedge clk_ref) #1 standby = 1'b1;
    wait (dco_en === 1'b0);
    #1;
    stored_fine = dut.u_dvfs_table.acc_table[5][27:20];
    $display("standby in a glide: fine %0d before the step, stored coarse %0d fine %0d, band %0.3f",
             fine_before, dut.u_dvfs_table.coarse_table[5], stored_fine, plant.band);
    check(strobes[DRIFT_END] == ends_before + 1, "the strobe rose as lock ended on the drifting band");
    check(dut.u_dvfs_table.coarse_table[5] == coarse_before + 1, "the entry holds the new band");
    check(stored_fine > fine_before - 125 - 16 && stored_fine < fine_before - 125 + 16,
          "the entry holds the integrator as the glide would leave it, within 16 codes");
    check(plant.band > real'(coarse_before) + 0.99, "the band settled before the DCO stopped");
    repeat (40) @(posedge clk_ref);
    searches_before = searches_counted;
    standby = 1'b0;
    wait_lock(4400, cycles);
    $display("  wake: lock after %0d cycles", cycles);
    check(lock === 1'b1 && cycles <= 500 && searches_counted == searches_before,
          "the wake from an entry written in a glide locks within 5 us without a search");
    repeat (100) @(posedge clk_ref);

    // Held out of the window from a quiet step on, band tracking waits for the
    // glide to end, 3525 cycles for a spacing near 125, and then 16 more. The
    // second step rails the integrator, lock drops on a drifting band, and
    // the strobe settles it before the search.
    steps_before = quiet_steps;
    fork
      for (int i = 0; i < 400 && quiet_steps == steps_before; i++) begin
        plant.drift_mhz = plant.drift_mhz - 0.5;
        repeat (200) @(posedge clk_ref);
      end
      begin
        wait (quiet_steps == steps_before + 1);
        force dut.u_band_track.high = 1'b1;
        track_spacing_min = 100000;
        held_from = track_steps;
      end
    join
    wait (track_steps == held_from + 1 || lock !== 1'b1);
    release dut.u_band_track.high;
    glide_cycles = int'(1024.0 * $ln(real'(dut.spacing_live) / 4.0)) + 16;
    $display("tracking against a held fine code in lock: steps %0d cycles apart (glide and judgement %0d for a spacing of %0d)",
             track_spacing_min, glide_cycles, dut.spacing_live);
    check(track_spacing_min >= glide_cycles - 40 && track_spacing_min <= glide_cycles + 60,
          "held out of the window in lock, the next step waits for the glide");
    wait_lock(6000, cycles);
    check(lock === 1'b1, "relock after the held steps");
    repeat (100) @(posedge clk_ref);

    // In acquisition a tracking step holds the divider, which is released 80
    // cycles after the strobed band change, and the next step comes 4 cycles
    // later with the first word at N = 5 and 16 judged words after that. The
    // lock flag is held off so that both steps fall in acquisition.
    write_register(CONTROL, DITHER_ON | 16'd0);
    wait (dut.state == dut.ACQUIRE);
    force dut.locked_now = 1'b0;
    force dut.u_band_track.high = 1'b1;
    track_spacing_min = 100000;
    steps_before = track_steps;
    wait (track_steps == steps_before + 2);
    release dut.u_band_track.high;
    release dut.locked_now;
    $display("tracking against a held fine code in acquisition: steps %0d cycles apart", track_spacing_min);
    check(track_spacing_min == ENABLE_SETTLE_CYCLES + 21, "held out of the window in acquisition, steps exactly 101 cycles apart");
    wait_lock(6000, cycles);
    check(lock === 1'b1 && ratio == 4'd5, "lock at N = 5 after the held steps");
    write_register(CONTROL, DITHER_ON | 16'd5);
    repeat (2) @(posedge clk_ref);
    wait_lock(4400, cycles);
    check(lock === 1'b1 && ratio == 4'd10, "back at N = 10");
    repeat (100) @(posedge clk_ref);

    // a loss of lock and the search from the live band
    plant.drift_mhz = plant.drift_mhz + 45.0;
    cycles = 0;
    while (lock === 1'b1 && cycles < 2000) begin
      @(posedge clk_ref);
      cycles++;
    end
    wait_lock(4000, cycles);
    check(lock === 1'b1, "relock after a loss");

    // table fill
    write_register(CONTROL, DITHER_ON | 16'h0100 | 16'd5);
    repeat (10) @(posedge clk_ref);
    cycles = 0;
    while (dut.filling !== 1'b0 && cycles < 30000) begin
      @(posedge clk_ref);
      cycles++;
    end
    wait_lock(600, cycles);
    check(lock === 1'b1 && ratio == 4'd10, "relock at N = 10 after the fill");

    // restore after a reset held in standby
    plant.drift_mhz = 0.0;
    reset(1'b1);
    repeat (4) @(posedge clk_ref);
    check(dut.state == dut.RESTORE && dco_byp === 1'b1, "strobe high while parked in restore, charging the fine reference");
    restore(saved);
    repeat (20) @(posedge clk_ref);
    #1 standby = 1'b0;
    @(posedge dco_en) #1;
    check(dco_byp === 1'b1 && coarse == saved.codes[12:8], "strobe at the restored band from the restart edge");
    @(posedge div_run) #1;
    check(since_start == ENABLE_SETTLE_CYCLES, $sformatf("release of a restore 80 edges after the restart (%0d)",
                                                         since_start));
    wait_lock(600, cycles);
    check(lock === 1'b1, "the restored point locks");

    // tallies
    for (int k = 0; k < KINDS; k++) begin
      $display("  strobes on %s: %0d", kind_names[k], strobes[k]);
      check(strobes[k] > 0, $sformatf("a strobe on a %s", kind_names[k]));
    end
    $display("  band search windows %0d, chord windows %0d, step windows %0d, TDC runs %0d, releases %0d, tracking steps %0d",
             searches_counted, chord_windows, step_windows, tdc_runs, releases, track_steps);
    check(wrong_strobe == 0, $sformatf("strobe exactly 16 cycles from every change and 64 from every start and table load, high while charging, low otherwise (%0d cycles wrong)",
                                       wrong_strobe));
    $display("  cycles charging the fine reference %0d", charging_cycles);
    check(charging_cycles >= 200, "strobe high through the bias wait and the restore");
    check(unknown_strobe == 0 && strobe_in_reset == 0, "strobe known, and low in reset");
    check(strobes_in_standby == 0, "strobe low in standby");
    check(searches_counted >= 10 && early_search == 0, "band search windows open 32 cycles or more after a change");
    check(chord_windows >= 4 && step_windows >= 4 && early_gain == 0,
          "chord and step windows open 32 cycles or more after a change");
    check(tdc_runs >= 1 && early_tdc == 0, "the TDC calibration counts 32 cycles or more after its offset");
    check(releases >= 5 && early_release == 0, "the divider is released 32 cycles or more after a change");
    check(track_steps >= 2 && early_track == 0, "band tracking judges 16 cycles after the 32-cycle wait");
    check(track_counts == 0, "band tracking does not count inside the wait");
    check(quiet_steps >= 2 && glide_counts == 0, "band tracking does not count during a glide");

    summary("bypass");
  end

endmodule
