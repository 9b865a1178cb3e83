// ==============================================================================
//  pw_det_model.sv      PW_DET: latched flag on a wide pump pulse
// ==============================================================================
`timescale 1ps/1fs

module pw_det_model (
    input  logic up,
    input  logic dn,
    input  logic clear,
    output logic wide);

  import model_params::*;

  int up_pulse = 0;
  int dn_pulse = 0;
  int up_due   = -1;
  int dn_due   = -1;

  initial wide = 1'b0;

  // A pulse counts as wide when it is still the same pulse pw_threshold later
  always @(up) begin
    up_pulse++;
    if (up === 1'b1) up_due <= #(pw_threshold * PS) up_pulse;
  end

  always @(dn) begin
    dn_pulse++;
    if (dn === 1'b1) dn_due <= #(pw_threshold * PS) dn_pulse;
  end

  always @(up_due or dn_due or clear) begin
    if (clear === 1'b1) wide = 1'b0;
    else if ((up_due == up_pulse && up === 1'b1) || (dn_due == dn_pulse && dn === 1'b1))
      wide = 1'b1;
  end

endmodule
