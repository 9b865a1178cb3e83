// ==============================================================================
//  dtc_model.sv         DTC: delay per code from the table
// ==============================================================================
`timescale 1ps/1fs

module dtc_model (
    input  logic       in,
    input  logic [6:0] code,
    output logic       out);

  import model_params::*;

  initial out = 1'b0;

  // The code is taken at the rising input edge, and the falling edge passes
  // at the code-0 delay.
  always @(posedge in) out <= #(dtc_delay[$isunknown(code) ? 0 : code] * PS) 1'b1;
  always @(negedge in) out <= #(dtc_delay[0] * PS) 1'b0;

endmodule
