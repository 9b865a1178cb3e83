// ==============================================================================
//  tb_dtc_coder.sv      DTC code range and error-feedback mean
// ==============================================================================
`timescale 1ps/1ps

module tb_dtc_coder;

  logic        clk = 1'b0, rst;
  logic [15:0] residue;
  logic [11:0] gain;
  logic [6:0]  code;
  int          passed = 0, failed = 0;

  dtc_coder dut (.clk(clk), .rst(rst), .residue(residue), .gain(gain), .code(code));

  always #4000 clk = !clk;

  `include "check.svh"

  // Long-run mean
  // The codes must add up to the products rounded to sixteenths, apart from the
  // error still held in the kept bits, so the sums differ by 8 sixteenths at most.
  // Each code comes one edge after its product, so the last product is left out.
  task automatic run(input int g, input int f, input int cycles);
    longint exact, coded;
    int     low, high, lead;
    gain = 12'(g);
    rst = 1'b1;
    @(negedge clk);
    rst = 1'b0;
    exact = 0;
    coded = 0;
    low = 127;
    high = 0;
    lead = 0;
    for (int k = 0; k < cycles; k++) begin
      lead = (lead + f) & 16'hffff;
      residue = 16'(lead);
      if (k < cycles - 1) exact += (longint'(lead) * g + 32768) >>> 16;
      @(posedge clk);
      #100;
      coded += 16 * (code - 1);
      if (code < low) low = code;
      if (code > high) high = code;
      @(negedge clk);
    end
    check(coded - exact <= 8 && exact - coded <= 7,
          $sformatf("gain %0d F %0d codes %0d against %0d sixteenths", g, f, coded, exact));
    if (g <= 2000)
      check(low >= 1 && high <= 126, $sformatf("gain %0d codes %0d..%0d", g, low, high));
  endtask

  initial begin
    #1 rst = 1'b1;
    residue = '0;
    gain = '0;
    run(1613, 16384, 400);
    run(1613, 655, 4000);
    run(651, 26214 * 2 + 1, 4000);
    run(2000, 65535, 2000);
    run(2000, 12345, 4000);
    run(1000, 1, 70000);

    // Saturation above 125 codes a period
    gain = 12'd4095;
    residue = 16'hffff;
    @(posedge clk);
    #100;
    @(posedge clk);
    #100;
    check(code == 7'd127, $sformatf("saturated code %0d", code));

    // Rounded, not truncated
    rst = 1'b1;
    @(negedge clk);
    rst = 1'b0;
    gain = 12'd1600;
    residue = 16'd16384 + 16'd328;
    repeat (2) @(posedge clk);
    #100;
    check(code == 7'd27, $sformatf("0.255 x 100 codes gave %0d", code));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_dtc_coder failed");
    $finish;
  end

endmodule
