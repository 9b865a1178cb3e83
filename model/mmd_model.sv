// ==============================================================================
//  mmd_model.sv         MMD: 15/16/17 divider
// ==============================================================================
`timescale 1ps/1fs

module mmd_model (
    input  logic clk,
    input  logic mod15,
    input  logic mod17,
    output logic out);

  import model_params::*;

  // The transistor MMD has no align input, so the count runs on from
  // wherever it stands when the loop starts.
  int count   = 0;
  int modulus = 16;

  function automatic int chosen();
    return (mod15 === 1'b1) ? 15 : ((mod17 === 1'b1) ? 17 : 16);
  endfunction

  initial out = 1'b0;

  // ----------------------------------------------------------------------------
  //  Count
  // ----------------------------------------------------------------------------
  // The modulus is taken at the output edge for the following cycle, one
  // cycle of latency as in the TSPC divider. The output stays high for two
  // input periods, as the transistor MMD's.
  always @(posedge clk) begin
    count++;
    if (count >= modulus) begin
      count = 0;
      modulus = chosen();
      out <= #(mmd_delay * PS) 1'b1;
    end else if (count == 2) begin
      out <= #(mmd_delay * PS) 1'b0;
    end
  end

endmodule
