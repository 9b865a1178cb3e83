// ==============================================================================
//  settle_tb.sv         model settling run from preset codes
// ==============================================================================
`timescale 1ps/1fs

module settle_tb;

  import model_params::*;

  // ----------------------------------------------------------------------------
  //  Start
  // ----------------------------------------------------------------------------
  int  fraction = 16384;
  int  band     = 5;
  real vtune    = 0.633;
  int  gain     = 967;
  int  trim     = 64;
  real lead     = 100.0e-12;
  real release_time  = 250.0e-9;
  real stop     = 1.35e-6;
  int  fb_edges = 0;
  localparam real RESET_RELEASE = 120.0e-9;
  localparam real T_REF         = 8.0e-9;

  logic ref_in, clk_i, clk_q, clk_ib, clk_qb, clk_ref, clk_fb, bb;
  logic mod15, mod17, amp_ok, vt_low, vt_high, wide, ref_lost;
  logic [6:0] dtc_code, trim_code;
  logic rst_n;
  logic freeze = 1'b1;

  reference_source source (.clock(ref_in));

  synth_model analog (
      .ref_in(ref_in), .clk_i(clk_i), .clk_q(clk_q), .clk_ib(clk_ib), .clk_qb(clk_qb),
      .clk_ref(clk_ref), .clk_fb(clk_fb), .bb(bb), .mod15(mod15), .mod17(mod17),
      .dtc_code(dtc_code), .trim_code(trim_code), .en_bias(1'b1), .en_vco(1'b1),
      .band(3'(band)), .gate_en(1'b0), .freeze(freeze), .preset(1'b0),
      .pw_clear(1'b0), .amp_ok(amp_ok), .vt_low(vt_low),
      .vt_high(vt_high), .wide(wide));

  fb_domain core (
      .clk_fb(clk_fb), .clk_ref(clk_ref), .rst_n(rst_n), .bb(bb),
      .fraction(16'(fraction)), .gain_preset(12'(gain)), .lms_step(4'd8),
      .trim_preset(7'(trim)), .lms_en(1'b0), .servo_en(1'b0), .preset_load(1'b0),
      .armed(1'b1), .lost_clear(1'b0), .mod15(mod15), .mod17(mod17),
      .dtc_code(dtc_code), .trim_code(trim_code), .dtc_gain(), .ref_lost(ref_lost));

  // ----------------------------------------------------------------------------
  //  Sequence
  // ----------------------------------------------------------------------------
  // As in the transistor settling deck: the pump stays frozen while the
  // oscillator starts, the reference is then moved to lead the next clk_fb
  // edges by the phase lead, and the pump is released half a reference period
  // after the next-but-one reference edge.
  // With +fb_edges the probe is the clk_fb edge of that count after rst_n
  // rises, so that the modulator reaches the release in the same state as
  // the deck it is compared with.
  real last_fb = 0.0;
  real released_at;
  int  counted = 0;

  always @(posedge clk_fb) begin
    last_fb = $realtime;
    if (rst_n === 1'b1) counted++;
  end

  initial begin
    void'($value$plusargs("fraction=%d", fraction));
    void'($value$plusargs("band=%d", band));
    void'($value$plusargs("vtune=%f", vtune));
    void'($value$plusargs("gain=%d", gain));
    void'($value$plusargs("trim=%d", trim));
    void'($value$plusargs("lead=%f", lead));
    void'($value$plusargs("release=%f", release_time));
    void'($value$plusargs("fb_edges=%d", fb_edges));
    if (!$value$plusargs("stop=%f", stop)) stop = release_time + 1.1e-6;
    if (release_time < RESET_RELEASE + 3 * T_REF || stop <= release_time) begin
      $fatal(1, "settle_tb: ERROR release must follow %0.0f ns and precede stop",
               (RESET_RELEASE + 3 * T_REF) * 1.0e9);
    end
    $display("# settle fraction %0d band %0d vtune %0.4f gain %0d trim %0d lead %0.3e",
             fraction, band, vtune, gain, trim, lead);

    analog.n_value = 16.0 + fraction / 65536.0;
    #1;
    rst_n = 1'b0;
    analog.set_vtune(vtune);
    #(RESET_RELEASE * PS - 1);
    rst_n = 1'b1;

    if (fb_edges > 0) begin
      fork
        wait (counted == fb_edges);
        begin
          #(stop * PS - $realtime);
          $fatal(1, "settle_tb: ERROR %0d of %0d clk_fb edges before the stop", counted,
                 fb_edges);
        end
      join_any
      disable fork;
    end else begin
      #((release_time - 2.5 * T_REF) * PS - $realtime);
    end
    if (last_fb == 0.0) begin
      $fatal(1, "settle_tb: ERROR no clk_fb edge before the probe");
    end
    source.origin = last_fb - (lead + ref_rx_delay) * PS;
    released_at = last_fb + 2.5 * T_REF * PS;
    #(released_at - $realtime);
    freeze = 1'b0;
    $display("# release %0.6e", released_at * 1.0e-12);

    #(stop * PS - $realtime);
    $finish;
  end

  // ----------------------------------------------------------------------------
  //  One line per reference cycle
  // ----------------------------------------------------------------------------
  real vtune_at_ref = 0.0;

  always @(posedge clk_ref) begin
    #0;
    vtune_at_ref = analog.vtune;
  end

  always @(analog.ref_edge)
    $display("cycle %0.9e %0.6e %0.6f", analog.ref_edge, analog.phase_error, vtune_at_ref);

endmodule
