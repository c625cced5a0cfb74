// Pass and fail reporting shared by the logic testbenches.
int passes = 0;
int failures = 0;

task automatic check(input string name, input bit ok, input string detail = "");
  if (ok) begin
    passes++;
    $display("PASS %s", name);
  end else begin
    failures++;
    $display("FAIL %s: %s", name, detail);
  end
endtask

task automatic finish_bench();
  $display("DONE %0d passed, %0d failed", passes, failures);
  $finish;
endtask
