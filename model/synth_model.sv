// ==============================================================================
//  synth_model.sv       real-number model of the analog core
// ==============================================================================
`timescale 1ps/1fs

module synth_model (
    input  logic       ref_in,
    output logic       clk_i, clk_q, clk_ib, clk_qb,
    output logic       clk_ref, clk_fb, bb,
    input  logic       mod15, mod17,
    input  logic [6:0] dtc_code, trim_code,
    input  logic       en_bias, en_vco,
    input  logic [2:0] band,
    input  logic       gate_en, freeze, preset, pw_clear,
    output logic       amp_ok, vt_low, vt_high, wide);

  import model_params::*;

  // ----------------------------------------------------------------------------
  //  Inner signals
  // ----------------------------------------------------------------------------
  logic ready, vco_out, tracking;
  logic div_i, div_q, div_ib, div_qb;
  logic mmd_out, bb_data, bb_clock, bb_flop_out;
  logic up, dn, clamp, kick;
  logic [3:0] open;
  real  vtune, settled, frequency, amplitude, sense, current, phase_error, ref_edge;

  // Set from outside: the IP's lock flag and the live DTC gain, when known
  logic lock_known = 1'b0;
  logic lock_flag  = 1'b0;
  logic gain_known = 1'b0;
  int   gain_value = 0;

  // Division N = 16 + F / 65536 when known, for the locked output period
  real  n_value = 0.0;

  // Scenario hook: -1 leaves the flop alone, 0 or 1 sticks its output
  int   bb_stuck = -1;

  initial begin
    load();
    if (errors != 0) begin
      $fatal(1, "synth_model: ERROR %0d bad parameter lines, stopping", errors);
    end
  end

  // ----------------------------------------------------------------------------
  //  Bias and reference
  // ----------------------------------------------------------------------------
  bias_model   bias   (.enable(en_bias), .ready(ready));
  ref_rx_model ref_rx (.ref_in(ref_in), .clk_ref(clk_ref));

  // ----------------------------------------------------------------------------
  //  Oscillator and first divider
  // ----------------------------------------------------------------------------
  vco_model vco (
      .enable(en_vco === 1'b1 && ready === 1'b1), .band(band), .vtune(vtune),
      .out(vco_out), .frequency(frequency), .amplitude(amplitude));

  cml_div2_model divider (
      .vco(vco_out), .vco_frequency(frequency), .vco_amplitude(amplitude), .ready(ready),
      .i(div_i), .q(div_q), .ib(div_ib), .qb(div_qb), .tracking(tracking), .sense(sense));

  amp_det_model amp_det (.amplitude(amplitude), .ready(ready), .amp_ok(amp_ok));

  // ----------------------------------------------------------------------------
  //  Output lanes
  // ----------------------------------------------------------------------------
  out_gate_model gate_i  (.phase(div_i),  .enable(gate_en), .lane(clk_i),  .open(open[0]));
  out_gate_model gate_q  (.phase(div_q),  .enable(gate_en), .lane(clk_q),  .open(open[1]));
  out_gate_model gate_ib (.phase(div_ib), .enable(gate_en), .lane(clk_ib), .open(open[2]));
  out_gate_model gate_qb (.phase(div_qb), .enable(gate_en), .lane(clk_qb), .open(open[3]));

  // ----------------------------------------------------------------------------
  //  Feedback divider and DTC
  // ----------------------------------------------------------------------------
  mmd_model mmd (.clk(div_i), .mod15(mod15), .mod17(mod17), .out(mmd_out));

  dtc_model dtc (.in(mmd_out), .code(dtc_code), .out(clk_fb));

  // ----------------------------------------------------------------------------
  //  Phase detector, pump and filter
  // ----------------------------------------------------------------------------
  pfd_model pfd (
      .clk_ref(clk_ref), .clk_fb(clk_fb), .up(up), .dn(dn),
      .phase_error(phase_error), .ref_edge(ref_edge));

  pw_det_model pw_det (.up(up), .dn(dn), .clear(pw_clear), .wide(wide));

  pump_model pump (
      .up(up), .dn(dn), .freeze(freeze), .preset(preset), .ready(ready), .vtune(vtune),
      .current(current), .clamp(clamp), .kick(kick));

  filter_model filter (
      .current(current), .clamp(clamp), .kick(kick), .sample_vco(vco_out),
      .sample_ref(clk_ref), .vtune(vtune), .settled(settled));

  vt_win_model vt_win (.vtune(vtune), .ready(ready), .vt_low(vt_low), .vt_high(vt_high));

  // ----------------------------------------------------------------------------
  //  Bang-bang detector
  // ----------------------------------------------------------------------------
  bb_trim_model trim_fb  (.in(clk_fb),  .code(trim_code), .out(bb_clock));
  bb_trim_model trim_ref (.in(clk_ref), .code(7'd0),      .out(bb_data));
  bb_flop_model bb_flop  (.data(bb_data), .clock(bb_clock), .bb(bb_flop_out));

  assign bb = (bb_stuck < 0) ? bb_flop_out : bb_stuck[0];

  // ----------------------------------------------------------------------------
  //  Invariants
  // ----------------------------------------------------------------------------
  invariant_monitor monitor (
      .lanes({clk_qb, clk_ib, clk_q, clk_i}), .open(open), .tracking(tracking),
      .phase_error(phase_error), .vtune(vtune), .settled(settled),
      .clk_ref(clk_ref), .clk_fb(clk_fb), .freeze(freeze), .mod15(mod15), .mod17(mod17),
      .trim_code(trim_code), .lock_known(lock_known), .lock(lock_flag),
      .gain_known(gain_known), .gain(gain_value), .n_value(n_value));

  // ----------------------------------------------------------------------------
  //  Scenario hooks
  // ----------------------------------------------------------------------------
  task automatic collapse_amplitude(input real scale);
    vco.amplitude_scale = scale;
  endtask

  task automatic shift_bands(input real hertz);
    vco.band_shift = hertz;
  endtask

  task automatic stick_bb(input int value);
    bb_stuck = value;
  endtask

  task automatic set_vtune(input real volts);
    filter.set_state(volts);
  endtask

endmodule
