// ==============================================================================
//  ip_model.sv          IP model: logic around the analog model
// ==============================================================================
`timescale 1ps/1fs

module ip_model (
    input  logic        ref_in,
    output logic        clk_i, clk_q, clk_ib, clk_qb,
    output logic        lock,
    output logic        ref_lost,
    output logic [9:0]  monitor_count,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata);

  logic       clk_ref, clk_fb, bb, amp_ok, vt_low, vt_high, wide;
  logic       en_bias, en_vco, gate_en, freeze, preset, pw_clear, align, mod15, mod17;
  logic [2:0] band;
  logic [6:0] dtc_code, trim_code;

`ifdef MODEL_STANDIN_LOGIC
  model_standin_logic logic_top (
`else
  synth_logic logic_top (
`endif
      .clk_ref(clk_ref), .clk_fb(clk_fb), .rst_n(rst_n), .bb(bb), .amp_ok(amp_ok),
      .vt_low(vt_low), .vt_high(vt_high), .wide(wide), .reg_write(reg_write),
      .reg_address(reg_address), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
      .lock(lock), .ref_lost(ref_lost), .monitor_count(monitor_count),
      .en_bias(en_bias), .en_vco(en_vco), .band(band), .gate_en(gate_en),
      .freeze(freeze), .preset(preset), .pw_clear(pw_clear), .align(align),
      .mod15(mod15), .mod17(mod17), .dtc_code(dtc_code), .trim_code(trim_code));

  // The logic's align output goes nowhere, as in synth_core, whose MMD has no
  // align input.
  synth_model analog (
      .ref_in(ref_in), .clk_i(clk_i), .clk_q(clk_q), .clk_ib(clk_ib), .clk_qb(clk_qb),
      .clk_ref(clk_ref), .clk_fb(clk_fb), .bb(bb), .mod15(mod15), .mod17(mod17),
      .dtc_code(dtc_code), .trim_code(trim_code), .en_bias(en_bias), .en_vco(en_vco),
      .band(band), .gate_en(gate_en), .freeze(freeze), .preset(preset),
      .pw_clear(pw_clear), .amp_ok(amp_ok), .vt_low(vt_low),
      .vt_high(vt_high), .wide(wide));

  // ----------------------------------------------------------------------------
  //  Lock flag and live DTC gain for the invariants
  // ----------------------------------------------------------------------------
  initial begin
    analog.lock_known = 1'b1;
    analog.gain_known = 1'b1;
  end

  always @(lock) analog.lock_flag = lock;
  always @(logic_top.core.dtc_gain) analog.gain_value = logic_top.core.dtc_gain;

  // N is taken when the gate opens and not when the fraction changes. A reset
  // or a stop clears the fraction at once, while the lanes still pass the
  // last edges of the oscillator locked at the old one.
  always @(posedge gate_en) analog.n_value = 16.0 + $signed(logic_top.core.fraction) / 65536.0;

`ifndef MODEL_STANDIN_LOGIC
  // A start that loads new presets ends a holdover
  always @(posedge logic_top.preset_load) analog.monitor.end_hold();
`endif

endmodule
