// Reference dither for the TDC.
// A 15-bit maximal-length LFSR (x^15 + x^14 + 1) steps three times a cycle,
// so every reference cycle takes three fresh sequence bits as dth. Because
// 2^15 - 1 is not a multiple of 3, the output repeats only after 32767
// cycles. dth changes on the falling edge of clk, so the TDC's switched loads
// have settled before the next sampling edge, and is 0 while enable is low.
module dither (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  output logic [2:0] dth
);

  localparam logic [14:0] SEED = 15'h0001;

  // three shifts
  function automatic logic [14:0] shift(input logic [14:0] value);
    return {value[13:0], value[14] ^ value[13]};
  endfunction

  logic [14:0] state, state_next;
  assign state_next = shift(shift(shift(state)));

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= SEED;
      dth   <= '0;
    end else if (enable) begin
      state <= state_next;
      dth   <= state_next[2:0];
    end else
      dth <= '0;

endmodule
