// ==============================================================================
//  invariant_tb.sv      known cases for the invariant checks
// ==============================================================================
`timescale 1ps/1fs

module invariant_tb;

  import model_params::*;

  // ----------------------------------------------------------------------------
  //  Cases
  // ----------------------------------------------------------------------------
  // clean         locked, gate opened and closed, lock set
  // early_gate    gate open and lock set from the start
  // collapse      amplitude collapse, lock held
  // collapse_drop amplitude collapse, lock and gate dropped with amp_ok
  // loss_frozen   reference stopped, freeze from PW_DET as in LOCKED
  // loss_open     reference stopped, nothing frozen
  string scenario = "clean";

  localparam real RESET_RELEASE = 120.0e-9;
  localparam real START         = 250.0e-9;
  localparam real T_REF         = 8.0e-9;
  localparam real LOCKED_AT     = 1.5e-6;
  localparam real EVENT_AT      = 2.5e-6;
  localparam real STOP          = 3.5e-6;

  logic ref_in, clk_i, clk_q, clk_ib, clk_qb, clk_ref, clk_fb, bb;
  logic mod15, mod17, amp_ok, vt_low, vt_high, wide, ref_lost;
  logic [6:0] dtc_code, trim_code;
  logic rst_n;
  logic hold   = 1'b1;
  logic gate   = 1'b0;
  logic lock   = 1'b0;
  logic guard  = 1'b0;
  logic freeze;

  // In loss_frozen a wide pulse freezes the pump and closes the gate at once
  assign freeze = hold || (guard && wide);

  reference_source source (.clock(ref_in));

  synth_model analog (
      .ref_in(ref_in), .clk_i(clk_i), .clk_q(clk_q), .clk_ib(clk_ib), .clk_qb(clk_qb),
      .clk_ref(clk_ref), .clk_fb(clk_fb), .bb(bb), .mod15(mod15), .mod17(mod17),
      .dtc_code(dtc_code), .trim_code(trim_code), .en_bias(1'b1), .en_vco(1'b1),
      .band(3'd5), .gate_en(gate && !(guard && wide)), .freeze(freeze), .preset(1'b0),
      .pw_clear(!guard), .amp_ok(amp_ok), .vt_low(vt_low),
      .vt_high(vt_high), .wide(wide));

  fb_domain core (
      .clk_fb(clk_fb), .clk_ref(clk_ref), .rst_n(rst_n), .bb(bb),
      .fraction(16'sd16384), .gain_preset(12'd967), .lms_step(4'd8),
      .trim_preset(7'd64), .lms_en(1'b0), .servo_en(1'b0), .preset_load(1'b0),
      .armed(1'b0), .lost_clear(1'b0), .mod15(mod15), .mod17(mod17),
      .dtc_code(dtc_code), .trim_code(trim_code), .dtc_gain(), .ref_lost(ref_lost));

  always @(lock) analog.lock_flag = lock;

  // ----------------------------------------------------------------------------
  //  Sequence
  // ----------------------------------------------------------------------------
  real last_fb = 0.0;
  always @(posedge clk_fb) last_fb = $realtime;

  initial begin
    void'($value$plusargs("case=%s", scenario));
    if (scenario != "clean" && scenario != "early_gate" && scenario != "collapse"
        && scenario != "collapse_drop" && scenario != "loss_frozen" && scenario != "loss_open")
      $fatal(1, "invariant_tb: ERROR unknown case %s", scenario);
    $display("# case %s", scenario);
    analog.lock_known = 1'b1;

    analog.n_value = 16.25;
    #1;
    rst_n = 1'b0;
    analog.set_vtune(0.633);
    if (scenario == "early_gate") begin
      gate = 1'b1;
      lock = 1'b1;
    end
    #(RESET_RELEASE * PS - 1);
    rst_n = 1'b1;

    #((START - 2.5 * T_REF) * PS - $realtime);
    source.origin = last_fb - ref_rx_delay * PS;
    #(2.5 * T_REF * PS);
    hold = 1'b0;

    #(LOCKED_AT * PS - $realtime);
    gate = 1'b1;
    lock = 1'b1;

    #(EVENT_AT * PS - $realtime);
    if (scenario == "clean") begin
      gate = 1'b0;
      lock = 1'b0;
    end else if (scenario == "collapse" || scenario == "collapse_drop") begin
      analog.collapse_amplitude(0.01);
    end else if (scenario == "loss_frozen" || scenario == "loss_open") begin
      guard = (scenario == "loss_frozen");
      #1;
      source.running = 1'b0;
    end

    #(STOP * PS - $realtime);
    $finish;
  end

  always @(negedge amp_ok) if (scenario == "collapse_drop") begin
    gate = 1'b0;
    lock = 1'b0;
  end

  always @(posedge wide) if (guard) lock = 1'b0;

endmodule
