// Behavioural DCO, divider and TDC around whelk_ctrl for the sequence benches
`timescale 1ns/1fs

module loop_plant (
  input  logic        clk_ref,
  input  logic        dco_en,
  input  logic        dco_byp,
  input  logic [4:0]  coarse,
  input  logic [7:0]  fine,
  input  logic        div_run,
  input  logic [3:0]  ratio,
  input  logic [2:0]  dither,
  output logic        div,
  output logic        sign,
  output logic [15:0] q
);

  // DCO law: bands 35 MHz apart from 380 MHz at fine 128, 0.28 MHz a fine
  // code, so the spacing is 125 codes. scale stretches the whole law and
  // drift_mhz shifts it, as temperature would.
  real base_mhz = 380.0, band_mhz = 35.0, fine_mhz = 0.28;
  real scale = 1.0, drift_mhz = 0.0;
  real step_ns = 0.030;         // TDC step
  real window_ns = 2.0;         // overlap that still clocks the TDC flops
  bit  tdc_dead = 1'b0;         // every word saturated

  // Coarse filter. The band approaches the code in 1 ns steps, with
  // tau_fast_ns while dco_byp is high and tau_slow_ns while it is low, and a
  // time constant of zero follows at once. The filter keeps its charge while
  // the DCO is off. By default a strobed change settles at once and an
  // unstrobed one takes the slow constant fitted at tt.
  real tau_fast_ns = 0.0, tau_slow_ns = 12700.0;
  real band = 16.0;

  initial forever begin
    #1;
    if (dco_en === 1'b1) begin
      if (dco_byp === 1'b1 ? tau_fast_ns <= 0.0 : tau_slow_ns <= 0.0)
        band = real'(coarse);
      else
        band = band + (real'(coarse) - band) * (1.0 - $exp(-1.0 / (dco_byp === 1'b1 ? tau_fast_ns : tau_slow_ns)));
    end
  end

  function automatic real frequency_mhz();
    real settled;
    settled = tau_fast_ns <= 0.0 && tau_slow_ns <= 0.0 ? real'(coarse) : band;
    return scale * (base_mhz + band_mhz * settled + fine_mhz * (real'(fine) - 128.0)) + drift_mhz;
  endfunction

  // DCO
  logic dco = 1'b0;

  initial forever begin
    if (dco_en !== 1'b1) begin
      dco = 1'b0;
      @(posedge dco_en);
      #0.3;
    end
    #(500.0 / frequency_mhz()) dco = ~dco;
  end

  // divider: held cleared while run is low, first edge on the first DCO edge
  // after run rises, new ratio at terminal count, high for two DCO cycles
  int count = 0, ratio_used = 10;
  bit started = 1'b0;
  initial div = 1'b0;

  always @(posedge dco or negedge div_run)
    if (div_run !== 1'b1) begin
      started = 1'b0;
      div = 1'b0;
    end else begin
      if (!started) begin
        started = 1'b1;
        count = 0;
        ratio_used = int'(ratio);
      end else if (count + 1 >= ratio_used) begin
        count = 0;
        ratio_used = int'(ratio);
      end else begin
        count++;
      end
      div = count < 2;
    end

  // TDC: the word forms when the later of a ref and a div edge arrives
  // within the window of the earlier, and the flops hold their word otherwise
  realtime ref_time = -1.0e6, div_time = -1.0e6;
  initial begin
    sign = 1'b0;
    q = '0;
  end

  task automatic convert(input real late_ns);
    int k;
    real magnitude;
    magnitude = late_ns < 0.0 ? -late_ns : late_ns;
    k = int'($floor(magnitude / step_ns));
    if (k > 16 || tdc_dead) k = 16;
    sign = late_ns > 0.0;
    q = 16'((17'(1) << k) - 1);
  endtask

  always @(posedge clk_ref) begin
    ref_time = $realtime + real'(dither) * step_ns / 8.0;
    if (ref_time - div_time <= window_ns)
      convert(div_time - ref_time);
  end

  always @(posedge div) begin
    div_time = $realtime;
    if (div_time >= ref_time && div_time - ref_time <= window_ns)
      convert(div_time - ref_time);
  end

  // measured divided period, averaged over 16 edges
  realtime edge_times [16];
  int edge_index = 0;
  real divided_mhz = 0.0;

  always @(posedge div) begin
    if (edge_index >= 16)
      divided_mhz = 16.0e3 / ($realtime - edge_times[edge_index % 16]);
    edge_times[edge_index % 16] = $realtime;
    edge_index++;
  end

endmodule
