// Controller stand-in for the loop decks: d_cosim top around the loop filter logic
`timescale 1ps/1ps

module loop_ctrl #(
  parameter int COARSE_PRESET = 16,
  parameter int ACC_PRESET    = 128 << 20,  // UQ8.20 integrator state
  parameter int RATIO         = 10,
  parameter int R_PRESET      = 3146,   // UQ0.20, TDC step / reference period
  parameter int C_PRESET      = 18790,  // UQ0.16, counts per fine code at N = 5
  parameter int FREEZE        = 0,
  parameter int WARMUP        = 4,      // reference cycles from DCO enable to release
  // Preset gains skip the normalization. A run started in lock also takes its
  // flag from an earlier run, keeps the DCO on from reset and releases without
  // the gear shift.
  parameter int PRESET_GAINS  = 0,
  parameter int START_LOCKED  = 0,
  parameter int KP_PRESET     = 0,      // UQ4.16
  parameter int KI_PRESET     = 0,      // UQ0.20
  parameter int LOCK_PRESET   = 0,
  parameter int TRACE         = 0,      // write ctrl_trace.txt in the run folder
  parameter int DITHER        = 1,      // reference dither into the TDC, subtracted in the filter
  parameter int SIGMA_DELTA   = 1       // fine-code sigma-delta, on as whelk_ctrl leaves reset
) (
  input  logic [19:0] din,
  output logic [23:0] dout
);

  logic clk, div, sign, rst_n;
  logic [15:0] q;
  assign clk   = din[0];
  assign div   = din[1];
  assign sign  = din[2];
  assign q     = din[18:3];
  assign rst_n = din[19];

  // sequencing: normalize once, start the DCO, then release the divider and the filter
  // The DCO is held off while the gains are computed, so that the deck spends no
  // ring cycles before it can use them. WARMUP cycles let the ring and its DACs settle.
  localparam int PRESET_ROUND = (ACC_PRESET + (1 << 19)) >> 20;
  localparam logic [7:0] PRESET_CODE = PRESET_ROUND > 255 ? 8'd255 : 8'(PRESET_ROUND);

  logic start_pending, released, release_now, dco_on;
  logic [3:0] warmup;
  logic [19:0] kp_norm, ki_norm, kp, ki;
  logic norm_ready, norm_fail, gains_ready, cal_fail;

  localparam bit PRESET = PRESET_GAINS != 0 || START_LOCKED != 0;

  assign gains_ready = PRESET || norm_ready;
  assign cal_fail = !PRESET && norm_fail;
  assign kp = PRESET ? 20'(KP_PRESET) : kp_norm;
  assign ki = PRESET ? 20'(KI_PRESET) : ki_norm;
  assign release_now = dco_on && warmup == 4'(WARMUP) && !released;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_pending <= 1'b1;
      released      <= 1'b0;
      dco_on        <= 1'b0;
      warmup        <= '0;
    end else begin
      start_pending <= 1'b0;
      if (gains_ready)
        dco_on <= 1'b1;
      if (dco_on && warmup != 4'(WARMUP))
        warmup <= warmup + 4'd1;
      if (release_now)
        released <= 1'b1;
    end

  gain_norm u_gain_norm (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start_pending),
    .ratio    (4'(RATIO)),
    .r_cal    (16'(R_PRESET)),
    .c_cal    (16'(C_PRESET)),
    .kp       (kp_norm),
    .ki       (ki_norm),
    .ready    (norm_ready),
    .cal_fail (norm_fail)
  );

  // fresh word
  // The divider starts about one reference period after the release, so the
  // word captured before its first edge is stale. The filter acts only on
  // words captured after a divided edge has been seen.
  logic div_started, word_fresh;

  always_ff @(posedge div or negedge rst_n)
    if (!rst_n)
      div_started <= 1'b0;
    else
      div_started <= 1'b1;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      word_fresh <= 1'b0;
    else
      word_fresh <= div_started;

  logic [2:0] dth;

  dither u_dither (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (released && DITHER != 0),
    .dth    (dth)
  );

  logic [7:0] fine;
  logic [4:0] count;
  logic rail, boost;

  pi_filter u_pi_filter (
    .clk         (clk),
    .rst_n       (rst_n),
    .enable      (released && word_fresh && FREEZE == 0),
    .load        (release_now),
    .gear        (START_LOCKED == 0),
    .preset      (28'(ACC_PRESET)),
    .kp          (kp),
    .ki          (ki),
    .sign        (sign),
    .q           (q),
    .dth         (dth),
    .sd_enable   (SIGMA_DELTA != 0),
    .nudge       (1'b0),
    .nudge_codes (10'sd0),
    .fine        (fine),
    .count       (count),
    .rail        (rail),
    .boost       (boost)
  );

  logic lock;

  lock_detect u_lock_detect (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (released),
    .div    (div),
    .count  (count),
    .rail   (rail),
    .lock   (lock)
  );

  // A run started in lock keeps the flag it was given, because ten cycles
  // are too few for the 64-cycle count. A failed calibration keeps the
  // fallback gains running but never flags lock.
  logic lock_out;
  assign lock_out = START_LOCKED != 0 ? LOCK_PRESET != 0 : lock && !cal_fail;

  // trace, one line at each falling edge of ref after the release
  integer trace_file = 0;

  initial
    if (TRACE != 0) begin
      trace_file = $fopen("ctrl_trace.txt", "w");
      $fwrite(trace_file, "# time fine e acc kp ki lock boost dth\n");
    end

  always @(negedge clk)
    if (trace_file != 0 && released === 1'b1) begin
      $fwrite(trace_file, "%0.9e %0d %0d %0d %0d %0d %0d %0d %0d\n", $realtime * 1e-12, fine,
              u_pi_filter.error, u_pi_filter.acc, kp, ki, lock_out, boost, dth);
      $fflush(trace_file);
    end

  assign dout[7:0]   = released ? fine : PRESET_CODE;
  assign dout[12:8]  = 5'(COARSE_PRESET);
  assign dout[16:13] = 4'(RATIO);
  assign dout[17]    = released;
  assign dout[18]    = dco_on || START_LOCKED != 0;
  assign dout[19]    = lock_out;
  assign dout[22:20] = dth;
  assign dout[23]    = lock_out;  // output gate, open while lock is flagged

endmodule
