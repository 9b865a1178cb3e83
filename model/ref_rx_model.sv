// ==============================================================================
//  ref_rx_model.sv      REF_RX: reference receiver delay
// ==============================================================================
`timescale 1ps/1fs

module ref_rx_model (
    input  logic ref_in,
    output logic clk_ref);

  import model_params::*;

  initial clk_ref = 1'b0;

  always @(ref_in) clk_ref <= #(ref_rx_delay * PS) (ref_in === 1'b1);

endmodule
