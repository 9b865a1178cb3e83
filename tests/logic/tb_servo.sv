// ==============================================================================
//  tb_servo.sv          offset servo direction, balance and limits
// ==============================================================================
`timescale 1ps/1ps

module tb_servo;

  logic       clk = 1'b0, rst;
  logic       enable = 1'b0, fast = 1'b0, load = 1'b0, late = 1'b0;
  logic [6:0] preset = 7'd64, trim;
  int         passed = 0, failed = 0;

  bb_servo dut (.clk(clk), .rst(rst), .enable(enable), .fast(fast), .load(load), .late(late),
                .preset(preset), .trim(trim));

  always #4000 clk = !clk;

  `include "check.svh"

  // CYCLES edges with ONES_IN_FOUR late flags in every four
  task automatic run(input int cycles, input int ones_in_four);
    for (int k = 0; k < cycles; k++) begin
      @(negedge clk);
      late = (k % 4) < ones_in_four;
    end
  endtask

  initial begin
    #1 rst = 1'b1;
    #100;
    check(trim === 7'd64, "preset not passed through in reset");
    @(negedge clk);
    rst = 1'b0;
    run(4, 0);
    check(trim == 7'd64, "preset lost after reset");

    // Disabled holds
    run(1000, 4);
    check(trim == 7'd64, $sformatf("moved while disabled to %0d", trim));

    // Ones above half lower the trim, first after 128 net ones, then each
    // step in the same direction after half the count of the one before
    enable = 1'b1;
    run(128, 4);
    check(trim == 7'd63, $sformatf("128 ones gave %0d, expected 63", trim));
    run(127, 4);
    check(trim == 7'd63, $sformatf("second step before 128 ones, trim %0d", trim));
    run(1 + 64 + 32 + 16, 4);
    check(trim == 7'd59, $sformatf("ones at a rising pace gave %0d, expected 59", trim));

    // A reversal steps at the pace reached, 8 net zeros, and restores the
    // full count for the step after it
    run(9, 0);
    check(trim == 7'd59, $sformatf("reversal stepped early to %0d", trim));
    run(1, 0);
    check(trim == 7'd60, $sformatf("reversal gave %0d, expected 60", trim));
    run(127, 0);
    check(trim == 7'd60, $sformatf("step after the reversal came early, trim %0d", trim));
    run(1, 0);
    check(trim == 7'd61, $sformatf("step after the reversal gave %0d, expected 61", trim));

    // Balanced ones and zeros hold
    run(4000, 2);
    check(trim == 7'd61, $sformatf("balanced stream moved the trim to %0d", trim));

    // Zeros raise it, up to the top code
    run(128 * 80, 0);
    check(trim == 7'd127, $sformatf("all zeros stopped at %0d", trim));

    // Load and the bottom code
    preset = 7'd2;
    load = 1'b1;
    run(2, 0);
    load = 1'b0;
    check(trim == 7'd2, $sformatf("load gave %0d", trim));
    run(127, 4);
    check(trim == 7'd2, $sformatf("load kept the pace, trim %0d", trim));
    run(128 * 5, 4);
    check(trim == 7'd0, $sformatf("all ones stopped at %0d", trim));

    // Fast acquisition steps on two net decisions and holds on alternation
    fast = 1'b1;
    preset = 7'd64;
    load = 1'b1;
    run(2, 0);
    load = 1'b0;
    run(20, 0);
    check(trim == 7'd74, $sformatf("fast zeros gave %0d, expected 74", trim));
    // Each run's last flag is counted after its check, so a zero leads this run
    run(22, 4);
    check(trim == 7'd64, $sformatf("fast ones gave %0d, expected 64", trim));
    run(400, 2);
    check(trim >= 7'd63 && trim <= 7'd65, $sformatf("fast balanced stream moved to %0d", trim));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_servo failed");
    $finish;
  end

endmodule
