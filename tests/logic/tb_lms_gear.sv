// ==============================================================================
//  tb_lms_gear.sv       LMS step gears and balance on forced decisions
// ==============================================================================
`timescale 1ps/1ps

module tb_lms_gear;

  logic        clk = 1'b0, rst = 1'b1, enable = 1'b0, load = 1'b0, late = 1'b0;
  logic [3:0]  step = 4'd6;
  logic [11:0] preset = 12'd100;
  logic [11:0] gain;
  logic        lopsided;
  logic [15:0] residue = 16'h0000;
  int          passed = 0, failed = 0;

  // Decision patterns
  // The decision is taken from the filtered sign, so that raise follows the
  // pattern exactly (0 raise, 1 lower, 2 alternate on every cycle, 3
  // alternate on every update).
  int pattern = 0;
  bit toggle  = 1'b0;
  bit flip    = 1'b0;

  lms_gain dut (
      .clk(clk), .rst(rst), .enable(enable), .load(load), .residue(residue),
      .late(late), .step(step), .preset(preset), .gain(gain), .lopsided(lopsided));

  always #4000 clk = !clk;

  always @* begin
    case (pattern)
      0:       late = dut.negative[3];
      1:       late = !dut.negative[3];
      2:       late = toggle ? dut.negative[3] : !dut.negative[3];
      default: late = flip ? dut.negative[3] : !dut.negative[3];
    endcase
  end

  always @(posedge clk) toggle <= !toggle;
  always @(posedge clk) if (enable && dut.update) flip <= !flip;

  // Residue patterns
  // The residue swings between its ends every cycle (0, a slow residue
  // advancing by one either way), stands still (1) or advances by 26214 a
  // cycle (2). Swinging and advancing, it keeps the copy's output above the
  // update floor and the filtered sign, and with it late, takes both values.
  int motion = 0;

  always @(posedge clk)
    case (motion)
      0:       residue <= (residue == 16'h0000) ? 16'hffff : 16'h0000;
      1:       residue <= 16'h8000;
      default: residue <= residue + 16'd26214;
    endcase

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

  // Waits for COUNT updates, or four times as many cycles
  task automatic updates(input int count);
    int seen_updates = 0;
    for (int k = 0; k < 4 * count && seen_updates < count; k++) begin
      @(posedge clk) if (enable && dut.update) seen_updates++;
      @(negedge clk);
    end
  endtask

  initial begin
    logic [11:0] earlier;

    #1;
    repeat (3) @(negedge clk);
    rst = 1'b0;
    @(negedge clk);
    check(gain == 12'd100 && dut.gear == 4'd0 && dut.pulling,
          $sformatf("after reset gain %0d gear %0d pulling %0b", gain, dut.gear, dut.pulling));

    // A slow residue leaves the pull-in at once. Steady raise: 16 codes a
    // block at the written step, then twice and four times.
    pattern = 0;
    restart(12'd100);
    @(negedge clk);
    check(dut.gear == 4'd4 && !dut.pulling, $sformatf("slow residue: gear %0d pulling %0b", dut.gear, dut.pulling));
    blocks(1);
    check(gain >= 12'd355 && gain <= 12'd357 && dut.gear == 4'd4, $sformatf("raise block 1: gain %0d gear %0d", gain, dut.gear));
    blocks(1);
    check(gain >= 12'd610 && gain <= 12'd613 && dut.gear == 4'd3, $sformatf("raise block 2: gain %0d gear %0d", gain, dut.gear));
    blocks(1);
    check(gain >= 12'd1120 && gain <= 12'd1125 && dut.gear == 4'd2, $sformatf("raise block 3: gain %0d gear %0d", gain, dut.gear));
    blocks(1);
    check(gain >= 12'd2140 && gain <= 12'd2149 && dut.gear == 4'd2, $sformatf("raise block 4: gain %0d gear %0d", gain, dut.gear));
    check(ones > seen * 2 / 5 && ones < seen * 3 / 5, $sformatf("late was 1 on %0d of %0d updates", ones, seen));

    // A residue standing still makes no update
    motion = 1;
    restart(12'd100);
    blocks(1);
    check(gain <= 12'd120, $sformatf("still residue: gain %0d from 100", gain));

    // With late held at one value the flop is unbalanced, and the gear is
    // kept however loud the raises. The update floor is forced open here.
    force dut.above = '1;
    restart(12'd100);
    blocks(4);
    release dut.above;
    check(gain >= 12'd1120 && gain <= 12'd1125 && dut.gear == 4'd4,
          $sformatf("unbalanced: gain %0d gear %0d", gain, dut.gear));

    // The residue's jump from standing still to swinging reads as one fast
    // step, so the swing runs a few cycles before the next load.
    motion = 0;
    repeat (4) @(negedge clk);

    // Steady lower from the top, mirror of the above
    pattern = 1;
    restart(12'd3000);
    blocks(4);
    check(gain >= 12'd950 && gain <= 12'd960 && dut.gear == 4'd2, $sformatf("lower 4 blocks: gain %0d gear %0d", gain, dut.gear));

    // Alternate decisions are quiet, so one gear finer a block up to gear 8
    pattern = 2;
    restart(12'd1000);
    @(negedge clk);
    blocks(1);
    check(dut.gear == 4'd5, $sformatf("quiet block 1: gear %0d", dut.gear));
    blocks(3);
    check(dut.gear == 4'd8, $sformatf("quiet block 4: gear %0d", dut.gear));
    blocks(2);
    check(dut.gear == 4'd8 && gain >= 12'd999 && gain <= 12'd1001,
          $sformatf("quiet block 6: gain %0d gear %0d", gain, dut.gear));

    // At gear 8 one update is 2^-10 codes, so 1024 raises move one sixteenth
    pattern = 0;
    earlier = gain;
    blocks(1);
    check(gain == earlier + 12'd16 && dut.gear == 4'd8,
          $sformatf("fine raise: gain %0d from %0d gear %0d", gain, earlier, dut.gear));

    // Raises, then a block that is mostly lowers, then lowers: the pair
    // changes sign and the gear shifts finer
    restart(12'd2000);
    @(negedge clk);
    blocks(2);
    check(gain >= 12'd2509 && gain <= 12'd2513 && dut.gear == 4'd3, $sformatf("ahead of the reversal: gain %0d gear %0d", gain, dut.gear));
    repeat (256) @(negedge clk);
    pattern = 1;
    repeat (768) @(negedge clk);
    check(gain >= 12'd2252 && gain <= 12'd2258 && dut.gear == 4'd2, $sformatf("mostly lowers: gain %0d gear %0d", gain, dut.gear));
    blocks(1);
    check(gain >= 12'd1226 && gain <= 12'd1236 && dut.gear == 4'd3, $sformatf("reversal: gain %0d gear %0d", gain, dut.gear));

    // The gear holds while disabled and a load restarts the pull-in
    enable = 1'b0;
    earlier = gain;
    blocks(2);
    check(dut.gear == 4'd3 && gain == earlier, $sformatf("disabled: gain %0d gear %0d", gain, dut.gear));
    restart(12'd500);
    check(dut.gear == 4'd0 && dut.pulling && gain == 12'd500,
          $sformatf("load: gain %0d gear %0d pulling %0b", gain, dut.gear, dut.pulling));

    // Pull-in on a fast residue: half a code an update in gear 0 while the
    // raises stay loud
    motion = 2;
    pattern = 0;
    repeat (8) @(negedge clk);
    restart(12'd500);
    updates(64);
    check(dut.gear == 4'd0 && dut.pulling && gain == 12'd1012,
          $sformatf("fast raise: gain %0d after 64 updates, gear %0d pulling %0b", gain, dut.gear, dut.pulling));

    // On this brisk residue a block is 16 updates in every pull-in gear, so
    // a reversed block of 16 shifts one gear finer
    pattern = 1;
    updates(16);
    check(dut.gear == 4'd1 && dut.pulling && gain == 12'd884,
          $sformatf("pull-in reversal: gain %0d gear %0d", gain, dut.gear));

    // Quiet blocks of 16 updates go on to gear 4, where the pull-in ends
    pattern = 3;
    updates(16);
    check(dut.gear == 4'd2 && dut.pulling, $sformatf("quiet pull-in block: gear %0d", dut.gear));
    updates(2 * 16);
    check(dut.gear == 4'd4 && !dut.pulling, $sformatf("pull-in end: gear %0d pulling %0b", dut.gear, dut.pulling));

    // A slow residue ends the pull-in at once
    pattern = 0;
    restart(12'd500);
    repeat (40) @(negedge clk);
    check(dut.gear == 4'd0 && dut.pulling, $sformatf("second pull-in: gear %0d", dut.gear));
    motion = 0;
    repeat (4) @(negedge clk);
    check(dut.gear == 4'd4 && !dut.pulling, $sformatf("slow residue in the pull-in: gear %0d pulling %0b", dut.gear, dut.pulling));

    // Step 0 in gear 4 moves one code an update
    step = 4'd0;
    restart(12'd16);
    repeat (10) @(negedge clk);
    check(gain == 12'd176, $sformatf("step 0: gain %0d after 10 raises", gain));

    // The gain saturates at the top of its range
    repeat (300) @(negedge clk);
    check(gain == 12'hfff, $sformatf("saturation: gain %0d", gain));
    step = 4'd6;

    // Balance over two spans of 128 cycles: steady raises are lopsided,
    // alternate updates are not, and a load or a still residue clears it
    motion = 2;
    restart(12'd500);
    repeat (300) @(negedge clk);
    check(lopsided, "steady raises not lopsided");
    pattern = 3;
    repeat (300) @(negedge clk);
    check(!lopsided, "alternate updates lopsided");
    pattern = 0;
    repeat (300) @(negedge clk);
    check(lopsided, "steady raises after alternate updates not lopsided");
    restart(12'd500);
    check(!lopsided, "lopsided kept through a load");
    motion = 1;
    repeat (300) @(negedge clk);
    check(!lopsided, "lopsided without updates");
    motion = 0;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_lms_gear failed");
    $finish;
  end

endmodule
