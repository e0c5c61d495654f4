// Start pulse and wait for done, shared by the calibration benches

  int cycles;

  task automatic start_and_wait(input int limit);
    @(posedge clk) #1 start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
    cycles = 1;
    while (done !== 1'b1 && cycles < limit) begin
      @(posedge clk) #1;
      cycles++;
    end
  endtask
