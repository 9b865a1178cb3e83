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

  // Segment of the sensitivity table in use, as divider_sense would pick it.
  // The table is searched again only when the frequency leaves the segment,
  // because the frequency moves at every VCO edge.
  bit  segment_found = 1'b0;
  real segment_low, segment_high;
  real segment_freq, segment_level, segment_rise, segment_run;

  function void find_segment(input real frequency);
    int k;
    // a search at time 0 must not keep the table from before the file is read
    load();
    k = 0;
    while (k < sense_points - 2 && frequency > sense_freq[k+1]) k++;
    segment_found = 1'b1;
    segment_low   = (k == 0) ? -1.0e30 : sense_freq[k];
    segment_high  = (k == sense_points - 2) ? 1.0e30 : sense_freq[k+1];
    segment_freq  = sense_freq[k];
    segment_level = sense_level[k];
    segment_rise  = sense_level[k+1] - sense_level[k];
    segment_run   = sense_freq[k+1] - sense_freq[k];
  endfunction

  // The divider follows the VCO only above its sensitivity at that frequency
  real level;

  always @(vco_frequency or vco_amplitude or ready) begin
    if (!segment_found || !(vco_frequency > segment_low && vco_frequency <= segment_high))
      find_segment(vco_frequency);
    level = segment_level + (vco_frequency - segment_freq) * segment_rise / segment_run;
    sense = (level < 0.0) ? 0.0 : level;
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
