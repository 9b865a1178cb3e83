// ==============================================================================
//  vt_win_model.sv      VT_WIN: comparators on vtune
// ==============================================================================
`timescale 1ps/1fs

module vt_win_model (
    input  real  vtune,
    input  logic ready,
    output logic vt_low,
    output logic vt_high);

  import model_params::*;

  initial begin
    vt_low = 1'b0;
    vt_high = 1'b0;
  end

  always @(vtune or ready) begin
    vt_low  = (ready === 1'b1) && vtune < vt_low_threshold;
    vt_high = (ready === 1'b1) && vtune > vt_high_threshold;
  end

endmodule
