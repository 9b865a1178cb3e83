// ==============================================================================
//  tb_lms_gear.sv       LMS step gears on forced decisions
// ==============================================================================
`timescale 1ps/1ps

module tb_lms_gear;

  logic        clk = 1'b0, rst = 1'b1, enable = 1'b0, load = 1'b0, late = 1'b0;
  logic [3:0]  step = 4'd6;
  logic [11:0] preset = 12'd100;
  logic [11:0] gain;
  logic [15:0] residue = 16'h0000;
  int          passed = 0, failed = 0;

  // Decision patterns
  // The decision is taken from the filtered sign, so that raise follows the
  // pattern exactly (0 raise, 1 lower, 2 alternate on every update).
  int pattern = 0;
  bit toggle  = 1'b0;

  lms_gain dut (
      .clk(clk), .rst(rst), .enable(enable), .load(load), .residue(residue),
      .late(late), .step(step), .preset(preset), .gain(gain));

  always #4000 clk = !clk;

  always @* begin
    case (pattern)
      0:       late = dut.negative[4];
      1:       late = !dut.negative[4];
      default: late = toggle ? dut.negative[4] : !dut.negative[4];
    endcase
  end

  always @(posedge clk) toggle <= !toggle;

  // The residue swings between its ends every cycle while wiggle is set, so
  // that the filtered sign, and with it late, takes both values.
  bit wiggle = 1'b1;

  always @(posedge clk) residue <= wiggle ? ~residue : 16'h8000;

  int ones = 0, seen = 0;

  always @(posedge clk) if (enable) begin
    ones += late;
    seen++;
  end

  `include "check.svh"

  task automatic restart(input logic [11:0] value);
    enable = 1'b0;
    preset = value;
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
    enable = 1'b1;
  endtask

  task automatic blocks(input int count);
    repeat (count * 1024) @(negedge clk);
  endtask

  initial begin
    logic [11:0] earlier;

    #1;
    repeat (3) @(negedge clk);
    rst = 1'b0;
    @(negedge clk);
    check(gain == 12'd100 && dut.gear == 3'd2, $sformatf("after reset gain %0d gear %0d", gain, dut.gear));

    // Steady raise: 16 codes a block at the written step, then twice and four times
    pattern = 0;
    restart(12'd100);
    blocks(1);
    check(gain == 12'd356 && dut.gear == 3'd2, $sformatf("raise block 1: gain %0d gear %0d", gain, dut.gear));
    blocks(1);
    check(gain == 12'd612 && dut.gear == 3'd1, $sformatf("raise block 2: gain %0d gear %0d", gain, dut.gear));
    blocks(1);
    check(gain == 12'd1124 && dut.gear == 3'd0, $sformatf("raise block 3: gain %0d gear %0d", gain, dut.gear));
    blocks(1);
    check(gain == 12'd2148 && dut.gear == 3'd0, $sformatf("raise block 4: gain %0d gear %0d", gain, dut.gear));
    check(ones > seen * 2 / 5 && ones < seen * 3 / 5, $sformatf("late was 1 on %0d of %0d updates", ones, seen));

    // With the residue still, late never changes, so the flop is unbalanced
    // and the gear is kept however loud the raises
    wiggle = 1'b0;
    restart(12'd100);
    blocks(4);
    check(gain == 12'd1124 && dut.gear == 3'd2, $sformatf("unbalanced: gain %0d gear %0d", gain, dut.gear));
    wiggle = 1'b1;

    // Steady lower from the top, mirror of the above
    pattern = 1;
    restart(12'd3000);
    blocks(4);
    check(gain == 12'd952 && dut.gear == 3'd0, $sformatf("lower 4 blocks: gain %0d gear %0d", gain, dut.gear));

    // Alternate decisions are quiet, so one gear finer a block up to gear 6
    pattern = 2;
    restart(12'd1000);
    blocks(1);
    check(dut.gear == 3'd3, $sformatf("quiet block 1: gear %0d", dut.gear));
    blocks(3);
    check(dut.gear == 3'd6, $sformatf("quiet block 4: gear %0d", dut.gear));
    blocks(2);
    check(dut.gear == 3'd6 && gain >= 12'd999 && gain <= 12'd1001,
          $sformatf("quiet block 6: gain %0d gear %0d", gain, dut.gear));

    // At gear 6 one update is 2^-10 codes, so 1024 raises move one sixteenth
    pattern = 0;
    earlier = gain;
    blocks(1);
    check(gain == earlier + 12'd16 && dut.gear == 3'd6,
          $sformatf("fine raise: gain %0d from %0d gear %0d", gain, earlier, dut.gear));

    // Raises, then a block that is mostly lowers, then lowers: the pair
    // changes sign and the gear shifts finer
    restart(12'd2000);
    blocks(2);
    check(gain == 12'd2512 && dut.gear == 3'd1, $sformatf("ahead of the reversal: gain %0d gear %0d", gain, dut.gear));
    repeat (256) @(negedge clk);
    pattern = 1;
    repeat (768) @(negedge clk);
    check(gain == 12'd2256 && dut.gear == 3'd0, $sformatf("mostly lowers: gain %0d gear %0d", gain, dut.gear));
    blocks(1);
    check(gain == 12'd1232 && dut.gear == 3'd1, $sformatf("reversal: gain %0d gear %0d", gain, dut.gear));

    // The gear holds while disabled and restarts at gear 2 on a load
    enable = 1'b0;
    blocks(2);
    check(dut.gear == 3'd1 && gain == 12'd1232, $sformatf("disabled: gain %0d gear %0d", gain, dut.gear));
    restart(12'd500);
    check(dut.gear == 3'd2 && gain == 12'd500, $sformatf("load: gain %0d gear %0d", gain, dut.gear));

    // Step 0 in gear 2 moves one code an update
    pattern = 0;
    step = 4'd0;
    restart(12'd16);
    repeat (10) @(negedge clk);
    check(gain == 12'd176, $sformatf("step 0: gain %0d after 10 raises", gain));

    // The gain saturates at the top of its range
    repeat (300) @(negedge clk);
    check(gain == 12'hfff, $sformatf("saturation: gain %0d", gain));
    step = 4'd6;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_lms_gear failed");
    $finish;
  end

endmodule
