// Latch-based clock gate for the controller clock
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  // The latch is transparent while clk is low, so enable can only change
  // the gated clock between pulses and never cuts a high phase short.
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated = clk & enable_latched;

endmodule
