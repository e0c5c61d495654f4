// Controller stand-in for the loop deck: d_cosim top around the loop filter logic
`timescale 1ps/1ps

module loop_ctrl #(
  parameter int COARSE_PRESET = 16,
  parameter int FINE_PRESET   = 128,
  parameter int RATIO         = 10,
  parameter int R_PRESET      = 3146,   // UQ0.20, TDC step / reference period
  parameter int C_PRESET      = 18790,  // UQ0.16, counts per fine code at N = 5
  parameter int FREEZE        = 0
) (
  input  logic [19:0] din,
  output logic [19:0] dout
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
  localparam int WARMUP = 4;

  logic start_pending, released, release_now, dco_on;
  logic [2:0] warmup;
  logic [19:0] kp, ki;
  logic gains_ready, cal_fail;

  assign release_now = dco_on && warmup == 3'(WARMUP) && !released;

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
      if (dco_on && warmup != 3'(WARMUP))
        warmup <= warmup + 3'd1;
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
    .kp       (kp),
    .ki       (ki),
    .ready    (gains_ready),
    .cal_fail (cal_fail)
  );

  logic [7:0] fine;
  logic [4:0] count;
  logic rail;

  pi_filter u_pi_filter (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (released && FREEZE == 0),
    .load   (release_now),
    .preset (8'(FINE_PRESET)),
    .kp     (kp),
    .ki     (ki),
    .sign   (sign),
    .q      (q),
    .fine   (fine),
    .count  (count),
    .rail   (rail),
    .boost  ()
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

  // A failed calibration keeps the fallback gains running but never flags lock.
  assign dout[7:0]   = released ? fine : 8'(FINE_PRESET);
  assign dout[12:8]  = 5'(COARSE_PRESET);
  assign dout[16:13] = 4'(RATIO);
  assign dout[17]    = released;
  assign dout[18]    = dco_on;
  assign dout[19]    = lock && !cal_fail;

endmodule
