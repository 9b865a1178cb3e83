// ==============================================================================
//  tb_modulator.sv      modulus sequence and residue of the modulator
// ==============================================================================
`timescale 1ps/1ps

module tb_modulator;

  logic               clk = 1'b0, rst;
  logic signed [15:0] fraction;
  logic               mod15, mod17;
  logic        [15:0] residue;
  int                 passed = 0, failed = 0;

  frac_modulator dut (.clk(clk), .rst(rst), .fraction(fraction),
                      .mod15(mod15), .mod17(mod17), .residue(residue));

  always #4000 clk = !clk;

  `include "check.svh"

  // Sum of moduli and lead over one run
  // After k cycles the moduli must add up to 16 k + F k / 65536 exactly, less
  // the phase lead that the accumulator holds and the carries still in the line.
  task automatic run(input int f, input int cycles);
    longint total;
    int     both, modulus;
    fraction = 16'(f);
    rst = 1'b1;
    @(negedge clk);
    @(negedge clk);
    rst = 1'b0;
    total = 0;
    both = 0;
    for (int k = 1; k <= cycles; k++) begin
      @(posedge clk);
      #100;
      if (k == 1)
        check(residue == 16'(f), $sformatf("F=%0d first lead %0d", f, residue));
      if (mod15 && mod17) both++;
      modulus = mod15 ? 15 : mod17 ? 17 : 16;
      total += modulus;
    end
    check(both == 0, $sformatf("F=%0d mod15 and mod17 high together", f));
    check(total * 65536 + longint'(dut.acc) + 65536 * (int'(dut.carry[0]) + int'(dut.carry[1]))
          == longint'(cycles) * (16 * 65536 + f),
          $sformatf("F=%0d moduli sum %0d with lead %0d", f, total, dut.acc));
    check(f >= 0 ? !mod15 : !mod17, $sformatf("F=%0d wrong modulus pair", f));
  endtask

  initial begin
    #1 rst = 1'b1;
    fraction = '0;
    run(16384, 200);
    run(-26214, 200);
    run(26214, 200);
    run(655, 1000);
    run(-655, 1000);
    run(1, 300);
    run(-1, 300);
    run(0, 50);

    // Sequence at F = 16384, the first carry reaching the output on edge 6
    fraction = 16'sd16384;
    rst = 1'b1;
    @(negedge clk);
    rst = 1'b0;
    for (int k = 1; k <= 8; k++) begin
      @(posedge clk);
      #100;
      check((mod17 == (k % 4 == 2 && k > 2)) && !mod15,
            $sformatf("F=16384 cycle %0d modulus", k));
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_modulator failed");
    $finish;
  end

endmodule
