// ==============================================================================
//  bias_model.sv        BIAS: start-up delay after enable
// ==============================================================================
`timescale 1ps/1fs

module bias_model (
    input  logic enable,
    output logic ready);

  import model_params::*;

  int request = 0;
  int due     = -1;

  initial ready = 1'b0;

  // A start counts only if enable has stayed high since it rose
  always @(enable) begin
    request++;
    if (enable === 1'b1) due <= #(bias_start * PS) request;
    else ready = 1'b0;
  end

  always @(due)
    if (due == request && enable === 1'b1) ready = 1'b1;

endmodule
