// Proportional-integral loop filter for the fine DCO code.
// The TDC word is captured on the falling edge of ref, half a period after
// the sampling edge, and decoded mid-rise as e = sign*(2k+1) half steps, so no
// word reads as zero. Each rising edge adds Ki*e to a saturating integrator
// and drives fine = round(acc + Kp*e), so a sample acts one reference cycle
// later. A load presets the integrator, fraction bits included, so a stored
// loop state can be restored exactly, and with gear set it raises the gains
// (Kp x4, Ki x16) for the next 60 updates to speed up acquisition.
module pi_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        load,
  input  logic        gear,
  input  logic [27:0] preset,  // UQ8.20, integrator state
  input  logic [19:0] kp,      // UQ4.16
  input  logic [19:0] ki,      // UQ0.20
  input  logic        sign,
  input  logic [15:0] q,
  output logic [7:0]  fine,
  output logic [4:0]  count,
  output logic        rail,
  output logic        boost
);

  localparam int ACC_WIDTH = 28;  // UQ8.20
  localparam logic [ACC_WIDTH-1:0] ACC_MAX = ACC_WIDTH'(255) << 20;
  localparam logic [ACC_WIDTH-1:0] ACC_MID = ACC_WIDTH'(128) << 20;
  localparam logic [5:0] BOOST_CYCLES = 6'd60;

  // word capture
  // Counting the ones rather than finding the first zero keeps a bubble in
  // the thermometer word from throwing k far off.
  logic [4:0] ones;
  logic       sign_held;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + 5'(q[i]);
  end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      count     <= '0;
      sign_held <= 1'b0;
    end else begin
      count     <= ones;
      sign_held <= sign;
    end

  // mid-rise decode
  logic signed [6:0] error;
  assign error = sign_held ? $signed({1'b0, count, 1'b1}) : -$signed({1'b0, count, 1'b1});

  // gear shift
  logic [5:0] boost_left;
  assign boost = boost_left != 0;

  logic [21:0] kp_used;  // UQ6.16
  logic [23:0] ki_used;  // UQ4.20
  assign kp_used = boost ? {kp, 2'b00} : {2'b00, kp};
  assign ki_used = boost ? {ki, 4'b0000} : {4'b0000, ki};

  // integrator, saturating at the code rails
  logic [ACC_WIDTH-1:0] acc, acc_next;
  logic signed [31:0] integral_step;
  logic signed [33:0] acc_sum;

  assign integral_step = $signed({1'b0, ki_used}) * error;
  assign acc_sum = $signed({6'b0, acc}) + 34'(integral_step);

  assign acc_next = acc_sum < 0 ? '0
                  : acc_sum > $signed({6'b0, ACC_MAX}) ? ACC_MAX
                  : acc_sum[ACC_WIDTH-1:0];

  // loaded code, rounded as the running path rounds
  logic [8:0] preset_round;
  logic [7:0] preset_code;
  assign preset_round = 9'(({1'b0, preset} + 29'd524288) >> 20);
  assign preset_code = preset_round > 9'd255 ? 8'd255 : preset_round[7:0];

  // proportional path and rounding to the code
  logic signed [29:0] proportional;
  logic signed [35:0] level;
  logic signed [15:0] code;

  assign proportional = $signed({1'b0, kp_used}) * error;
  assign level = $signed({8'b0, acc_next}) + (36'(proportional) <<< 4) + 36'sd524288;
  assign code = 16'(level >>> 20);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc        <= ACC_MID;
      fine       <= 8'd128;
      boost_left <= '0;
    end else if (load) begin
      acc        <= preset > ACC_MAX ? ACC_MAX : preset;
      fine       <= preset_code;
      boost_left <= gear ? BOOST_CYCLES : '0;
    end else if (enable) begin
      acc <= acc_next;
      if (code < 0)
        fine <= 8'd0;
      else if (code > 255)
        fine <= 8'd255;
      else
        fine <= code[7:0];
      if (boost)
        boost_left <= boost_left - 1'b1;
    end

  assign rail = (acc == '0) || (acc == ACC_MAX);

endmodule
