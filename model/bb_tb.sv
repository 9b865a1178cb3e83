// ==============================================================================
//  bb_tb.sv             known decisions of BB_TRIM and BB_FLOP
// ==============================================================================
`timescale 1ps/1fs

module bb_tb;

  import model_params::*;

  logic       clk_ref = 1'b0;
  logic       clk_fb  = 1'b0;
  logic [6:0] trim    = 7'd0;
  logic       data, clock, bb;
  int         failures = 0;
  int         cases    = 0;

  bb_trim_model trim_fb  (.in(clk_fb),  .code(trim), .out(clock));
  bb_trim_model trim_ref (.in(clk_ref), .code(7'd0), .out(data));
  bb_flop_model flop     (.data(data), .clock(clock), .bb(bb));

  // One reference cycle with clk_fb SKEW ps after clk_ref, then the decision
  task automatic decide(input int code, input real skew, input bit expected);
    trim = 7'(code);
    clk_ref <= #(1000.0) 1'b1;
    clk_ref <= #(5000.0) 1'b0;
    clk_fb  <= #(1000.0 + skew) 1'b1;
    clk_fb  <= #(3000.0 + skew) 1'b0;
    #8000;
    cases++;
    if (bb !== expected) begin
      failures++;
      $display("FAIL trim %0d skew %0.2f ps: bb %b, expected %b", code, skew, bb, expected);
    end
  endtask

  // Decision point in ps: zero-charge skew plus bb_offset less the trim
  function automatic real point(input int code);
    return (pump_zero_skew() + bb_offset - (trim_delay[code] - trim_delay[0])) * PS;
  endfunction

  initial begin
    load();
    #1000;
    $display("# decision at trim 0: %0.3f ps, at trim 64: %0.3f ps", point(0), point(64));
    for (int k = 0; k < 2; k++) begin
      int code;
      code = (k == 0) ? 0 : 64;
      decide(code, point(code) + 0.5, 1'b1);
      decide(code, point(code) - 0.5, 1'b0);
      decide(code, point(code) + 0.5, 1'b1);
    end
    decide(0, -100.0, 1'b0);
    decide(0, 300.0, 1'b1);
    $display("%0d passed, %0d failed", cases - failures, failures);
    $finish;
  end

endmodule
