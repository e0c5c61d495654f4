// Proportional-integral loop filter for the fine DCO code.
// The TDC word is captured on the falling edge of ref, half a period after
// the sampling edge, together with the reference dither that was in force at
// that edge. It is decoded mid-rise as e = sign*(2k+1) half steps, so no word
// reads as zero, and the known dither is added back in eighth steps. Each
// rising edge adds Ki*e to a saturating integrator and drives fine from
// acc + Kp*e, rounded or, with sd_enable, through a first-order sigma-delta,
// so a sample acts one reference cycle later. A load presets the integrator,
// fraction bits included, and with gear set raises the gains (Kp x4, Ki x16)
// for the next 60 updates. A nudge shifts the integrator by codes and fractions.
module pi_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               load,
  input  logic               gear,
  input  logic [27:0]        preset,       // UQ8.20, integrator state
  input  logic [19:0]        kp,           // UQ4.16, per half step
  input  logic [19:0]        ki,           // UQ0.20, per half step
  input  logic               sign,
  input  logic [15:0]        q,
  input  logic [2:0]         dth,          // live reference dither
  input  logic               sd_enable,
  input  logic               nudge,
  input  logic signed [31:0] nudge_shift,  // codes, 20 fraction bits
  output logic [7:0]         fine,
  output logic [4:0]         count,
  output logic               count_sign,   // sign of the same captured word
  output logic signed [9:0]  corrected,    // eighth steps, dither added back
  output logic               rail,
  output logic               boost,
  output logic [27:0]        state   // integrator, UQ8.20, for the table write-back
);

  localparam int ACC_WIDTH = 28;  // UQ8.20
  localparam logic [ACC_WIDTH-1:0] ACC_MAX = ACC_WIDTH'(255) << 20;
  localparam logic [ACC_WIDTH-1:0] ACC_MID = ACC_WIDTH'(128) << 20;
  localparam logic [19:0] HALF = 20'h80000;
  localparam logic [5:0] BOOST_CYCLES = 6'd60;

  // word capture
  // Counting the ones rather than finding the first zero keeps a bubble in
  // the thermometer word from throwing k far off. The dither flop updates on
  // this same edge, so sampling dth here still gets the value that was in
  // force at the sampling edge of this word.
  logic [4:0] ones;
  logic       sign_held;
  assign count_sign = sign_held;
  logic [2:0] dth_held;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + 5'(q[i]);
  end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      count     <= '0;
      sign_held <= 1'b0;
      dth_held  <= '0;
    end else begin
      count     <= ones;
      sign_held <= sign;
      dth_held  <= dth;
    end

  // mid-rise decode and dither subtraction
  // sign high means ref led div (div late), which must raise fine. The dither
  // delays ref by dth/8 step, so the TDC reads div that much earlier than it
  // is. Adding dth back in eighth steps gives the offset against the undelayed
  // ref. error stays in half steps for the traces.
  logic signed [6:0] error;
  logic signed [9:0] offset;  // eighth steps
  logic signed [9:0] offset_used;

  assign error = sign_held ? $signed({1'b0, count, 1'b1}) : -$signed({1'b0, count, 1'b1});
  assign offset = (10'(error) <<< 2) + $signed({7'b0, dth_held});
  assign corrected = offset;
  assign offset_used = enable ? offset : 10'sd0;

  // gear shift
  logic [5:0] boost_left;
  assign boost = boost_left != 0;

  logic [21:0] kp_used;  // UQ6.16
  logic [23:0] ki_used;  // UQ4.20
  assign kp_used = boost ? {kp, 2'b00} : {2'b00, kp};
  assign ki_used = boost ? {ki, 4'b0000} : {4'b0000, ki};

  // integrator, saturating at the code rails
  // The gains are per half step and e is in eighth steps, so the products
  // carry two more fraction bits. The integral step is rounded back to 20.
  logic [ACC_WIDTH-1:0] acc, acc_next;
  assign state = acc;
  logic signed [35:0] integral_product, integral_step, nudge_step, acc_sum;

  assign integral_product = $signed({1'b0, ki_used}) * offset_used;
  assign integral_step = (integral_product + 36'sd2) >>> 2;
  assign nudge_step = nudge ? 36'(nudge_shift) : 36'sd0;
  assign acc_sum = $signed({8'b0, acc}) + integral_step + nudge_step;

  assign acc_next = acc_sum < 0 ? '0
                  : acc_sum > $signed({8'b0, ACC_MAX}) ? ACC_MAX
                  : acc_sum[ACC_WIDTH-1:0];

  // loaded code, rounded as the running path rounds
  logic [8:0] preset_round;
  logic [7:0] preset_code;
  assign preset_round = 9'(({1'b0, preset} + 29'd524288) >> 20);
  assign preset_code = preset_round > 9'd255 ? 8'd255 : preset_round[7:0];

  // proportional path
  logic signed [35:0] proportional;
  assign proportional = $signed({1'b0, kp_used}) * offset_used;

  // code, rounded or sigma-delta
  // Rounding is a floor after adding one half. The sigma-delta adds the
  // fraction left over from the last cycle instead, which starts at one half,
  // so the first code after it is switched on is the rounded one.
  logic [19:0] residual, residual_used;
  logic signed [37:0] level;
  logic signed [17:0] code;

  assign residual_used = sd_enable ? residual : HALF;
  assign level = $signed({10'b0, acc_next}) + (38'(proportional) <<< 2) + $signed({18'b0, residual_used});
  assign code = 18'(level >>> 20);

  // A nudge with the filter disabled updates as a cycle with e = 0, so the
  // code follows the coarse step at once.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc        <= ACC_MID;
      fine       <= 8'd128;
      residual   <= HALF;
      boost_left <= '0;
    end else if (load) begin
      acc        <= preset > ACC_MAX ? ACC_MAX : preset;
      fine       <= preset_code;
      residual   <= HALF;
      boost_left <= gear ? BOOST_CYCLES : '0;
    end else if (enable || nudge) begin
      acc      <= acc_next;
      residual <= sd_enable ? level[19:0] : HALF;
      if (code < 0)
        fine <= 8'd0;
      else if (code > 255)
        fine <= 8'd255;
      else
        fine <= code[7:0];
      if (enable && boost)
        boost_left <= boost_left - 1'b1;
    end

  assign rail = (acc == '0) || (acc == ACC_MAX);

endmodule
