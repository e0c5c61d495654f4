// Divided-clock edge counter, passed to the reference domain in Gray code
module edge_counter #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             div,
  output logic [WIDTH-1:0] edges
);

  // divided domain
  logic [WIDTH-1:0] binary, binary_next, gray;
  assign binary_next = binary + 1'b1;

  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // two-flop synchronizer
  // The divided clock can run up to three times faster than ref, so the
  // count may move by several steps between samples. Only one bit changes at
  // each divided edge, and the edges are nanoseconds apart, so a sample still
  // catches a valid code, either side of the one transition in flight.
  logic [WIDTH-1:0] gray_meta, gray_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  // Gray to binary
  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = code[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      value[i] = value[i+1] ^ code[i];
    return value;
  endfunction

  assign edges = to_binary(gray_sync);

endmodule
