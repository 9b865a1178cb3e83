// ==============================================================================
//  bb_trim_model.sv     BB_TRIM: delay per code from the table
// ==============================================================================
`timescale 1ps/1fs

module bb_trim_model (
    input  logic       in,
    input  logic [6:0] code,
    output logic       out);

  import model_params::*;

  initial out = 1'b0;

  always @(in) out <= #(trim_delay[$isunknown(code) ? 0 : code] * PS) (in === 1'b1);

endmodule
