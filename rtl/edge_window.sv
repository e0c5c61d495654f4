// Divided-edge count over a fixed window after a settling wait
module edge_window #(
  parameter int SETTLE = 8,
  parameter int WINDOW = 128
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart, // may come in the last cycle of a window, for the next one
  input  logic        ready,   // the settling wait also lasts until this is high
  input  logic [11:0] edges,
  output logic [11:0] count,   // edges since the window opened
  output logic        last     // last cycle of the window, where count is final
);

  localparam int LEFT_WIDTH = $clog2(SETTLE > WINDOW ? SETTLE + 1 : WINDOW + 1);

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

  state_t                state;
  logic [LEFT_WIDTH-1:0] left;
  logic [11:0]           snapshot;

  assign count = edges - snapshot;
  assign last = state == COUNTING && left == 1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= IDLE;
      left     <= '0;
      snapshot <= '0;
    end else if (restart) begin
      state <= SETTLING;
      left  <= LEFT_WIDTH'(SETTLE);
    end else begin
      case (state)
        SETTLING:
          if (left != 1) begin
            left <= left - 1'b1;
          end else if (ready) begin
            snapshot <= edges;
            left     <= LEFT_WIDTH'(WINDOW);
            state    <= COUNTING;
          end

        COUNTING:
          if (left == 1)
            state <= IDLE;
          else
            left <= left - 1'b1;

        default: ;
      endcase
    end

endmodule
