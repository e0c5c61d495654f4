// Replays the loop model's controller inputs into whelk_ctrl and writes the dither code at each reference rising edge
`timescale 1fs/1fs

module tb_dither_replay;

  // Every input starts unknown. rst_n then goes from x to 0 at time 0, which
  // Icarus takes as a falling edge, so the negedge-reset flops are reset from
  // the start as on silicon.
  logic clk_ref, rst_n, standby, div, sign;
  logic [15:0] q;
  logic reg_valid, reg_write;
  logic [4:0] reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic bias_en, dco_en, dco_byp, div_run, gate, lock, cal_fail, tdc_en;
  logic [4:0] coarse;
  logic [7:0] fine;
  logic [3:0] ratio;
  logic [2:0] dither;

  whelk_ctrl dut (.*);

  int codes, edges = 0;

  always @(posedge clk_ref) begin
    $fdisplay(codes, "%0d %0d", edges, dither);
    edges++;
  end

  string stimulus_path, codes_path;
  int stimulus, fields, events = 0;
  longint at;
  int clk_value, rst_value, standby_value, div_value, sign_value, q_value;
  int valid_value, write_value, addr_value, wdata_value;

  // One line an evaluation of the model: time in fs, clk_ref, rst_n, standby,
  // div, sign, q, then reg_valid, reg_write, reg_addr and reg_wdata. The
  // inputs are applied first and clk_ref 1 fs later, so the flops take the
  // inputs of their own edge as the Verilated model does.
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("codes=%s", codes_path))
      $fatal(1, "usage: vvp tb_dither_replay.vvp +stimulus=FILE +codes=FILE");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "can't read %s", stimulus_path);
    codes = $fopen(codes_path, "w");
    if (codes == 0)
      $fatal(1, "can't write %s", codes_path);

    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d %d %d\n", at, clk_value, rst_value, standby_value,
                       div_value, sign_value, q_value, valid_value, write_value, addr_value, wdata_value);
      if (fields != 11)
        $fatal(1, "stimulus line %0d has %0d fields", events + 1, fields);
      if (events > 0 && at <= $time)
        $fatal(1, "stimulus line %0d at %0d fs is not past %0d fs", events + 1, at, $time);
      #(at - $time);
      rst_n     = rst_value[0];
      standby   = standby_value[0];
      div       = div_value[0];
      sign      = sign_value[0];
      q         = q_value[15:0];
      reg_valid = valid_value[0];
      reg_write = write_value[0];
      reg_addr  = addr_value[4:0];
      reg_wdata = wdata_value[15:0];
      #1 clk_ref = clk_value[0];
      events++;
    end

    #1 $fdisplay(codes, "end %0d", edges);
    $fclose(codes);
    $finish;
  end

endmodule
