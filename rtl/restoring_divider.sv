// Sequential unsigned divider, one quotient bit a cycle
module restoring_divider #(
  parameter int NUM_WIDTH = 24,
  parameter int DEN_WIDTH = 16
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 divide_start,
  input  logic [NUM_WIDTH-1:0] numerator,
  input  logic [DEN_WIDTH-1:0] denominator,
  output logic [NUM_WIDTH-1:0] quotient,
  output logic                 divide_done
);

  localparam int STEP_WIDTH = $clog2(NUM_WIDTH + 1);

  logic [DEN_WIDTH-1:0]  divisor, remainder;
  logic [NUM_WIDTH-1:0]  bits;  // numerator shifts out, quotient shifts in
  logic [STEP_WIDTH-1:0] left;
  logic [DEN_WIDTH:0]    shifted, trial;

  assign shifted = {remainder, bits[NUM_WIDTH-1]};
  assign trial = shifted - {1'b0, divisor};

  // A zero divisor makes every trial succeed, so the quotient saturates to
  // all ones, which the callers read as out of range.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      divisor   <= '0;
      remainder <= '0;
      bits      <= '0;
      left      <= '0;
      quotient  <= '0;
      divide_done <= 1'b0;
    end else begin
      divide_done <= 1'b0;
      if (divide_start) begin
        divisor   <= denominator;
        remainder <= '0;
        bits      <= numerator;
        left      <= STEP_WIDTH'(NUM_WIDTH);
      end else if (left != 0) begin
        if (!trial[DEN_WIDTH]) begin
          remainder <= trial[DEN_WIDTH-1:0];
          bits      <= {bits[NUM_WIDTH-2:0], 1'b1};
        end else begin
          remainder <= shifted[DEN_WIDTH-1:0];
          bits      <= {bits[NUM_WIDTH-2:0], 1'b0};
        end
        left <= left - 1'b1;
        if (left == 1) begin
          quotient <= !trial[DEN_WIDTH] ? {bits[NUM_WIDTH-2:0], 1'b1} : {bits[NUM_WIDTH-2:0], 1'b0};
          divide_done <= 1'b1;
        end
      end
    end

endmodule
