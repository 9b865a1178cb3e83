// ==============================================================================
//  amp_det_model.sv     AMP_DET: trip level and release delay
// ==============================================================================
`timescale 1ps/1fs

module amp_det_model (
    input  real  amplitude,
    input  logic ready,
    output logic amp_ok);

  import model_params::*;

  bit above   = 1'b0;
  int request = 0;
  int due     = -1;

  initial amp_ok = 1'b0;

  // Trips at once, releases after amp_release
  always @(amplitude or ready) begin
    if ((ready === 1'b1 && amplitude > amp_trip) != above) begin
      above = !above;
      request++;
      if (above) amp_ok = 1'b1;
      else due <= #(amp_release * PS) request;
    end
  end

  always @(due)
    if (due == request && !above) amp_ok = 1'b0;

endmodule
