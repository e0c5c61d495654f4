// Design point of the discrete-time loop benches, and the loop's release

  // 1.0 GHz (N = 10) at the design point: 30 ps TDC step, 0.28 MHz per code,
  // so one code moves the divided edge by 10 ns * 0.28 MHz / 1 GHz = 2.8 ps a cycle
  localparam real STEP_PS = 30.0;
  localparam real PS_PER_CODE = 2.8;
  localparam real TARGET = 100.37;

  bit closed = 1'b0;

  // load the preset with the gear shift, then close the loop
  task automatic release_loop;
    @(posedge clk) #1 load = 1'b1;
    @(posedge clk) #1 begin
      load = 1'b0;
      enable = 1'b1;
      closed = 1'b1;
    end
  endtask
