// ==============================================================================
//  vco_model.sv         VCO: band table, phase from vtune
// ==============================================================================
`timescale 1ps/1fs

module vco_model (
    input  logic       enable,
    input  logic [2:0] band,
    input  real        vtune,
    output logic       out,
    output real        frequency,
    output real        amplitude);

  import model_params::*;

  // Scenario hooks
  real amplitude_scale = 1.0;
  real band_shift      = 0.0;

  // Phase record
  longint half_cycles = 0;
  real    last_edge   = 0.0;

  real next_edge;
  bit  grown   = 1'b0;
  int  request = 0;
  int  due     = -1;

  // Segment of the band curve in use, as vco_frequency would pick it. The
  // table is searched again only when vtune leaves the segment or the band
  // changes, because every table read costs vvp time at each edge.
  int  segment_band = -1;
  real segment_low, segment_high;
  real segment_vtune, segment_freq, segment_rise, segment_run;

  function void find_segment(input real control);
    int last, k;
    // a search at time 0 must not keep the table from before the file is read
    load();
    last = band_points[band] - 1;
    k = 0;
    while (k < last - 1 && control > band_vtune[band][k+1]) k++;
    segment_band  = band;
    segment_low   = (k == 0) ? -1.0e30 : band_vtune[band][k];
    segment_high  = (k == last - 1) ? 1.0e30 : band_vtune[band][k+1];
    segment_vtune = band_vtune[band][k];
    segment_freq  = band_freq[band][k];
    segment_rise  = band_freq[band][k+1] - band_freq[band][k];
    segment_run   = band_vtune[band][k+1] - band_vtune[band][k];
  endfunction

  function real tuned(input real control);
    real clipped;
    clipped = (control < 0.0) ? 0.0 : ((control > vdd) ? vdd : control);
    if (band !== segment_band || !(clipped > segment_low && clipped <= segment_high))
      find_segment(clipped);
    tuned = segment_freq + (clipped - segment_vtune) * segment_rise / segment_run + band_shift;
    if (!(tuned == tuned) || !(control == control))
      $fatal(1, "vco_model: ERROR frequency not a number at vtune %f", control);
    if (tuned < 1.0e8) tuned = 1.0e8;
  endfunction

  // VCO cycles at time t (ps), counted from the first edge
  function automatic real cycles_at(input real t);
    return 0.5 * half_cycles + (t - last_edge) * 1.0e-12 * frequency;
  endfunction

  // ----------------------------------------------------------------------------
  //  Amplitude
  // ----------------------------------------------------------------------------
  always @(enable) begin
    request++;
    if (enable === 1'b1) due <= #(vco_start * PS) request;
    else grown = 1'b0;
  end

  always @(due)
    if (due == request && enable === 1'b1) grown = 1'b1;

  real  target = 0.0;
  event settle;

  // Start and stop are taken at once, because vco_start already holds the growth
  always @(enable or grown) begin
    target = (enable === 1'b1 && grown) ? vco_amplitude * amplitude_scale : 0.0;
    amplitude = target;
  end

  // A running tank follows a new scale with its own envelope,
  // A(t) = target + (A(0) - target) exp(-t / vco_tau), in TANK_STEP steps.
  always @(amplitude_scale) begin
    target = (enable === 1'b1 && grown) ? vco_amplitude * amplitude_scale : 0.0;
    if (!(enable === 1'b1 && grown) || !(vco_tau > 0.0)) amplitude = target;
    else -> settle;
  end

  localparam real TANK_STEP = 10.0;

  initial forever begin
    @(settle);
    while (amplitude != target) begin
      #(TANK_STEP);
      if ((amplitude - target) < 1.0e-5 && (target - amplitude) < 1.0e-5) amplitude = target;
      else amplitude = target + (amplitude - target) * $exp(-TANK_STEP / (vco_tau * PS));
    end
  end

  // ----------------------------------------------------------------------------
  //  Edges
  // ----------------------------------------------------------------------------
  // Each half period is set by vtune at its start. The edge times are kept as
  // reals so that the 1 fs rounding of each delay never accumulates.
  initial begin
    out = 1'b0;
    frequency = 0.0;
    forever begin
      wait (enable === 1'b1);
      #0;
      frequency = tuned(vtune);
      next_edge = $realtime + 0.5 * PS / frequency;
      while (enable === 1'b1) begin
        #(next_edge - $realtime);
        out = !out;
        half_cycles++;
        last_edge = $realtime;
        // wait one delta so that the filter has sampled vtune at this edge
        #0;
        frequency = tuned(vtune);
        next_edge = next_edge + 0.5 * PS / frequency;
      end
      out = 1'b0;
    end
  end

endmodule
