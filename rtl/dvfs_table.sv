// Stored loop state of the six DVFS points (N = 5 to 10 at points 0 to 5).
// A write re-centres the state before storing it: an integrator whose
// integer fine code is above 192 is stored one band up with the band spacing
// taken off, and one below 64 one band down with the spacing added, unless
// the coarse code is already at its end. Reads are combinational and clear
// drops every valid bit, although a write in the same cycle still lands.
module dvfs_table (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        write,
  input  logic [2:0]  wpoint,
  input  logic [4:0]  wcoarse,
  input  logic [27:0] wacc,     // UQ8.20
  input  logic [19:0] wkp,      // UQ4.16
  input  logic [19:0] wki,      // UQ0.20
  input  logic [8:0]  spacing,  // fine codes per coarse step
  input  logic [2:0]  rpoint,
  output logic [4:0]  rcoarse,
  output logic [27:0] racc,
  output logic [19:0] rkp,
  output logic [19:0] rki,
  output logic        rvalid,
  input  logic        clear
);

  localparam int POINTS = 6;
  localparam logic [27:0] ACC_MAX = 28'(255) << 20;
  localparam logic [7:0] FINE_HIGH = 8'd192;
  localparam logic [7:0] FINE_LOW = 8'd64;

  // re-centring
  logic [7:0] wfine;
  logic [29:0] shift, raised;
  logic [27:0] acc_band_up, acc_band_down;
  logic [4:0] store_coarse;
  logic [27:0] store_acc;

  assign wfine = wacc[27:20];
  assign shift = {1'b0, spacing, 20'b0};
  assign raised = {2'b0, wacc} + shift;
  assign acc_band_down = raised > {2'b0, ACC_MAX} ? ACC_MAX : raised[27:0];
  assign acc_band_up = shift > {2'b0, wacc} ? '0 : 28'({2'b0, wacc} - shift);

  always_comb begin
    store_coarse = wcoarse;
    store_acc = wacc;
    if (wfine > FINE_HIGH && wcoarse != 5'd31) begin
      store_coarse = wcoarse + 5'd1;
      store_acc = acc_band_up;
    end else if (wfine < FINE_LOW && wcoarse != 5'd0) begin
      store_coarse = wcoarse - 5'd1;
      store_acc = acc_band_down;
    end
  end

  // entries
  logic [4:0]  coarse_table [POINTS];
  logic [27:0] acc_table [POINTS];
  logic [19:0] kp_table [POINTS];
  logic [19:0] ki_table [POINTS];
  logic [POINTS-1:0] valid;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      valid <= '0;
      for (int i = 0; i < POINTS; i++) begin
        coarse_table[i] <= '0;
        acc_table[i]    <= '0;
        kp_table[i]     <= '0;
        ki_table[i]     <= '0;
      end
    end else begin
      if (clear)
        valid <= '0;
      if (write && wpoint < 3'(POINTS)) begin
        coarse_table[wpoint] <= store_coarse;
        acc_table[wpoint]    <= store_acc;
        kp_table[wpoint]     <= wkp;
        ki_table[wpoint]     <= wki;
        valid[wpoint]        <= 1'b1;
      end
    end

  // read port
  always_comb
    if (rpoint < 3'(POINTS)) begin
      rcoarse = coarse_table[rpoint];
      racc    = acc_table[rpoint];
      rkp     = kp_table[rpoint];
      rki     = ki_table[rpoint];
      rvalid  = valid[rpoint];
    end else begin
      rcoarse = '0;
      racc    = '0;
      rkp     = '0;
      rki     = '0;
      rvalid  = 1'b0;
    end

endmodule
