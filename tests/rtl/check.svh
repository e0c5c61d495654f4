// Check counters and the closing line shared by the logic benches

  int passed = 0, failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  task automatic summary(input string bench);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "%s failed", bench);
    $finish;
  endtask
