// ==============================================================================
//  check.svh            pass and fail counting for the unit testbenches
// ==============================================================================
// Included inside a testbench module that declares int passed and failed.
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask
