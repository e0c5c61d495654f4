// Coarse band search by counting divided-clock edges at fine code 128.
// A trial band settles for at least 8 cycles, and until ready says the band
// has settled, and is then counted over 128 cycles. It is at or below the
// target when it gives at most 128 edges. The binary
// mode sets the five bits from the top down, and the linear mode steps by one
// from a given band, which takes two or three windows when the codes have only
// drifted. Both return the highest band at or below the target, or band 0.
module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cancel,   // back to idle, for a standby that ends the sequence
  input  logic        ready,
  input  logic        linear,
  input  logic [4:0]  from,
  input  logic [11:0] edges,
  output logic [4:0]  coarse,
  output logic [4:0]  band,
  output logic [11:0] measured,
  output logic        done
);

  // The window holds the target count at exactly fref, so a band counts
  // 128 when its divided clock matches the reference. Eight cycles let the
  // synchronizer catch up before the window, and the coarse filter's own
  // wait comes in through ready.
  localparam int WINDOW = 128;
  localparam int SETTLE = 8;
  localparam logic [11:0] TARGET = 12'd128;

  typedef enum logic {IDLE, SEARCHING} state_t;

  state_t      state;
  logic        stepping, going_up, first;
  logic [2:0]  bit_index;
  logic [4:0]  kept;
  logic [11:0] count;
  logic        slow, last, rising, finishing, restart;

  assign slow = count <= TARGET;

  // linear mode: the first window picks the direction
  assign rising = first ? slow : going_up;
  assign finishing = !stepping ? bit_index == 0
                   : rising ? !(slow && coarse != 5'd31)
                   : !(!slow && coarse != 5'd0);
  assign restart = (state == IDLE && start) || (state == SEARCHING && last && !finishing);

  edge_window #(.SETTLE(SETTLE), .WINDOW(WINDOW)) u_window (.*);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      stepping  <= 1'b0;
      going_up  <= 1'b0;
      first     <= 1'b0;
      bit_index <= '0;
      kept      <= '0;
      coarse    <= 5'd16;
      band      <= '0;
      measured  <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            stepping  <= linear;
            first     <= 1'b1;
            bit_index <= 3'd4;
            kept      <= linear ? from : 5'd0;
            coarse    <= linear ? from : 5'd16;
            state     <= SEARCHING;
          end

        SEARCHING:
          if (last) begin
            measured <= count;
            first    <= 1'b0;
            if (finishing) begin
              done  <= 1'b1;
              state <= IDLE;
            end

            if (!stepping) begin
              // binary: keep the trial bit when the band is not too fast
              if (slow)
                kept <= coarse;
              if (bit_index == 0) begin
                band   <= slow ? coarse : kept;
                coarse <= slow ? coarse : kept;
              end else begin
                bit_index <= bit_index - 1'b1;
                coarse    <= (slow ? coarse : kept) | (5'd1 << (bit_index - 1'b1));
              end
            end else if (rising) begin
              going_up <= 1'b1;
              if (slow && coarse != 5'd31) begin
                kept   <= coarse;
                coarse <= coarse + 1'b1;
              end else begin
                band   <= slow ? coarse : kept;
                coarse <= slow ? coarse : kept;
              end
            end else begin
              going_up <= 1'b0;
              if (!slow && coarse != 5'd0)
                coarse <= coarse - 1'b1;
              else
                band <= coarse;
            end
          end

        default: state <= IDLE;
      endcase

      if (cancel) begin
        state <= IDLE;
        done  <= 1'b0;
      end
    end

endmodule
