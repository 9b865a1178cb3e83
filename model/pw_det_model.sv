// ==============================================================================
//  pw_det_model.sv      PW_DET: latched flag on a lone pump pulse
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

  logic up_alone, dn_alone;

  assign up_alone = up === 1'b1 && dn !== 1'b1;
  assign dn_alone = dn === 1'b1 && up !== 1'b1;

  // A pulse counts as wide when UP or DN has been on alone, without the other,
  // for pw_threshold. The reset overlap never counts.
  always @(up_alone) begin
    up_pulse++;
    if (up_alone) up_due <= #(pw_threshold * PS) up_pulse;
  end

  always @(dn_alone) begin
    dn_pulse++;
    if (dn_alone) dn_due <= #(pw_threshold * PS) dn_pulse;
  end

  always @(up_due or dn_due or clear) begin
    if (clear === 1'b1) wide = 1'b0;
    else if ((up_due == up_pulse && up_alone) || (dn_due == dn_pulse && dn_alone))
      wide = 1'b1;
  end

endmodule
