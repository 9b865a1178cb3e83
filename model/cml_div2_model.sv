// ==============================================================================
//  cml_div2_model.sv    CML_DIV2: quadrature divide-by-two, self-oscillation
// ==============================================================================
`timescale 1ps/1fs

module cml_div2_model (
    input  logic vco,
    input  real  vco_frequency,
    input  real  vco_amplitude,
    input  logic ready,
    output logic i, q, ib, qb,
    output logic tracking,
    output real  sense);

  import model_params::*;

  int step = 0;

  initial begin
    i = 1'b0;
    q = 1'b0;
    tracking = 1'b0;
  end

  assign ib = !i;
  assign qb = !q;

  // The divider follows the VCO only above its sensitivity at that frequency
  always @(vco_frequency or vco_amplitude or ready) begin
    sense = divider_sense(vco_frequency);
    tracking = (ready === 1'b1) && vco_amplitude > sense;
  end

  // ----------------------------------------------------------------------------
  //  Driven by the VCO
  // ----------------------------------------------------------------------------
  // I toggles on the rising input edge and Q on the falling one, so Q lags I
  // by a quarter of the output period.
  always @(posedge vco) if (tracking) begin i = !i; step = 1; end
  always @(negedge vco) if (tracking) begin q = !q; step = 0; end

  // ----------------------------------------------------------------------------
  //  Free running at f_SO
  // ----------------------------------------------------------------------------
  initial forever begin
    wait (ready === 1'b1 && !tracking);
    #(0.25 * PS / div_fso);
    if (ready === 1'b1 && !tracking) begin
      if (step == 0) i = !i;
      else           q = !q;
      step = 1 - step;
    end
  end

  always @(negedge ready) begin
    i = 1'b0;
    q = 1'b0;
    step = 0;
  end

endmodule
