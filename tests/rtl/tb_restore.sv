// Restore of saved calibration and table entries after a reset held in standby
`timescale 1ns/1fs

module tb_restore;

  `include "ctrl_bench.svh"

  localparam logic [15:0] RUN_DEFAULT = 16'h001D;  // point 5, dither and sigma-delta on
  localparam logic [15:0] GATE_OPEN = 16'h0040;

  task automatic reset(input logic in_standby);
    standby = in_standby;
    #2 rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    #1 rst_n = 1'b1;
  endtask

  // what a system saves once locked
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

  // the entry last, since its codes write stores the staged fields
  task automatic restore(input saved_t saved, input logic [15:0] control);
    write_register(CONTROL, control);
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

  // watchers
  bit watching = 1'b0;
  int searches = 0, early_gates = 0, dco_in_restore = 0, stopped_clocks = 0;
  logic last_clk = 1'b0;

  always @(posedge clk_ref) begin
    if (watching && dut.state == dut.SEARCH) searches++;
    if (watching && gate === 1'b1 && lock !== 1'b1) early_gates++;
    if (dut.state == dut.RESTORE && (dco_en !== 1'b0 || div_run !== 1'b0)) dco_in_restore++;
  end

  logic [15:0] value;
  saved_t saved, readback;
  int cycles, release_cycle;
  time woke, released_at, gate_at;

  initial begin
    // cold start, then what software would save
    reset(1'b0);
    wait_lock(4400, cycles);
    check(lock === 1'b1, "cold start locks at N = 10");
    save(saved);
    check(saved.codes[15] === 1'b1, "the locked point's entry is valid");
    check(saved.r != 16'd3146 && saved.c != 16'd18790, "the cold start calibrated r and c");
    $display("saved r %0d, c %0d, spacing %0d, codes 0x%04h, Kp 0x%01h%04h, Ki 0x%01h%04h", saved.r, saved.c,
             saved.spacing, saved.codes, saved.kp_high, saved.kp_low, saved.ki_high, saved.ki_low);

    // writes outside a restore are dropped
    write_register(R_CAL, 16'd1234);
    read_register(R_CAL, value);
    check(value == saved.r, "r is not writable in lock");
    check(lock === 1'b1, "a dropped write leaves lock");

    // power-up in standby
    reset(1'b1);
    repeat (4) @(posedge clk_ref);
    check(dut.state == dut.RESTORE, "a reset held in standby parks in restore");
    check(bias_en === 1'b1 && dco_en === 1'b0 && div_run === 1'b0 && gate === 1'b0 && lock === 1'b0,
          "restore holds the bias on and the DCO, divider and gate off");
    read_register(STATUS, value);
    check(value[15:12] == 4'd15 && value[3] == 1'b0, "status shows restore, not busy");

    restore(saved, RUN_DEFAULT);
    read_register(R_CAL, value);    check(value == saved.r, "r restored");
    read_register(C_CAL, value);    check(value == saved.c, "c restored");
    read_register(SPACING, value);  check(value == saved.spacing, "spacing restored");
    save(readback);
    check(readback.codes == saved.codes, "entry codes restored with the valid bit");
    check(readback.fraction == saved.fraction, "entry fraction restored");
    check({readback.kp_high, readback.kp_low} == {saved.kp_high, saved.kp_low}, "entry Kp restored");
    check({readback.ki_high, readback.ki_low} == {saved.ki_high, saved.ki_low}, "entry Ki restored");
    check(dut.spacing_store[3] == saved.spacing[8:0], "spacing given to every point");
    repeat (50) @(posedge clk_ref);
    check(dut.state == dut.RESTORE && dco_en === 1'b0, "restore waits for the standby request to fall");

    // wake from the restored entry
    watching = 1'b1;
    standby = 1'b0;
    woke = $time;
    @(posedge dco_en);
    check(coarse == saved.codes[12:8], "the DCO starts at the restored coarse code");
    @(posedge div_run);
    released_at = $time;
    release_cycle = int'((released_at - woke) / 10);
    check(release_cycle >= 82 && release_cycle <= 90, "the divider is released after the start's settling wait");
    $display("release %0d cycles after the standby request fell", release_cycle);
    wait_lock(500, cycles);
    check(lock === 1'b1, "the restored point locks within 500 cycles");
    check(searches == 0, "no band search after a restore");
    check(early_gates == 0, "the gate stays shut until lock");
    check(dut.r_live == saved.r && dut.c_live == saved.c, "live r and c are the restored ones");
    $display("lock %0d cycles after the release", cycles);
    watching = 1'b0;

    // output gate open from the release
    reset(1'b1);
    restore(saved, RUN_DEFAULT | GATE_OPEN);
    standby = 1'b0;
    @(posedge div_run);
    released_at = $time;
    @(posedge gate);
    gate_at = $time;
    check(gate_at - released_at <= 10, "with gate_open the gate opens at the release");
    check(lock === 1'b0, "the gate opened ahead of the lock flag");
    wait_lock(500, cycles);
    check(lock === 1'b1 && gate === 1'b1, "lock with the gate open");
    write_register(CONTROL, RUN_DEFAULT);
    repeat (3) @(posedge clk_ref);
    check(gate === 1'b1 && lock === 1'b1, "clearing gate_open in lock keeps the gate");

    // restore with no entry: a cold start with its whole bias wait
    reset(1'b1);
    repeat (10) @(posedge clk_ref);
    write_register(R_CAL, 16'd3000);
    write_register(TABLE_SELECT, 16'd5);
    read_register(TABLE_CODES, value);
    check(value[15] == 1'b0, "no entry after reset");
    standby = 1'b0;
    woke = $time;
    @(posedge dco_en);
    check(($time - woke) / 10 >= 200, "a cold start out of restore waits the bias time");
    watching = 1'b1;
    searches = 0;
    wait_lock(4400, cycles);
    check(lock === 1'b1, "the cold start out of restore locks");
    check(dut.r_live != 16'd3000, "the cold start measures r again");
    watching = 1'b0;

    // entry written to another point: the wake at point 5 still calibrates
    reset(1'b1);
    write_register(TABLE_SELECT, 16'd2);
    write_register(TABLE_CODES, saved.codes & 16'h1FFF);
    write_register(TABLE_SELECT, 16'd5);
    read_register(TABLE_CODES, value);
    check(value[15] == 1'b0, "an entry lands at the selected point only");
    write_register(TABLE_SELECT, 16'd2);
    read_register(TABLE_CODES, value);
    check(value[15] == 1'b1 && value[12:0] == saved.codes[12:0], "entry at point 2 valid");
    standby = 1'b0;
    repeat (20) @(posedge clk_ref);
    check(dco_en === 1'b0 && dut.state == dut.BIAS_WAIT, "no entry at the requested point: bias wait");

    check(dco_in_restore == 0, "DCO and divider never ran in restore");
    summary("restore");
  end

  initial begin
    #2_000_000;
    $display("FAIL: time-out");
    $fatal(1, "restore timed out");
  end

endmodule
