// ==============================================================================
//  spur_tb.sv           output phase record with the LMS running
// ==============================================================================
`timescale 1ps/1fs

module spur_tb;

  import model_params::*;

  // ----------------------------------------------------------------------------
  //  Settings
  // ----------------------------------------------------------------------------
  int  fraction = 16384;
  int  band     = -1;
  real vtune    = -1.0;
  int  gain     = -1;
  int  trim     = -1;
  int  step     = 6;
  real settle   = 20.0e-6;
  int  cycles   = 2048;
  localparam real RESET_RELEASE = 120.0e-9;
  localparam real START         = 250.0e-9;
  localparam real T_REF         = 8.0e-9;
  localparam real F_REF         = 125.0e6;

  logic ref_in, clk_i, clk_q, clk_ib, clk_qb, clk_ref, clk_fb, bb;
  logic mod15, mod17, amp_ok, vt_low, vt_high, wide, ref_lost;
  logic [6:0]  dtc_code, trim_code;
  logic [11:0] dtc_gain;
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

  // The watchdog is left unarmed: the reference never stops here.
  fb_domain core (
      .clk_fb(clk_fb), .clk_ref(clk_ref), .rst_n(rst_n), .bb(bb),
      .fraction(16'(fraction)), .gain_preset(12'(gain)), .lms_step(4'(step)),
      .trim_preset(7'(trim)), .lms_en(1'b1), .servo_en(1'b1), .preset_load(1'b0),
      .armed(1'b0), .lost_clear(1'b0), .mod15(mod15), .mod17(mod17),
      .dtc_code(dtc_code), .trim_code(trim_code), .dtc_gain(dtc_gain), .ref_lost(ref_lost));

  // ----------------------------------------------------------------------------
  //  Start from the tables
  // ----------------------------------------------------------------------------
  real n_div, target;

  // Band whose curve reaches the target nearest the middle of VT_WIN
  function automatic int pick_band(input real hertz);
    real middle, best, distance;
    int  chosen;
    middle = 0.5 * (vt_low_threshold + vt_high_threshold);
    best = 1.0e9;
    chosen = -1;
    for (int b = 0; b < BANDS; b++) begin
      distance = solve_vtune(b, hertz) - middle;
      if (distance < 0.0) distance = -distance;
      if (distance < best) begin
        best = distance;
        chosen = b;
      end
    end
    return chosen;
  endfunction

  // Bisection over 0 to vdd
  function automatic real solve_vtune(input int b, input real hertz);
    real low, high, middle;
    low = 0.0;
    high = vdd;
    for (int k = 0; k < 40; k++) begin
      middle = 0.5 * (low + high);
      if (vco_frequency(b, middle) < hertz) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic int nearest_trim(input real delay);
    int  chosen;
    real best, distance;
    best = 1.0;
    chosen = 0;
    for (int k = 0; k < CODES; k++) begin
      distance = trim_delay[k] - trim_delay[0] - delay;
      if (distance < 0.0) distance = -distance;
      if (distance < best) begin
        best = distance;
        chosen = k;
      end
    end
    return chosen;
  endfunction

  // ----------------------------------------------------------------------------
  //  Sequence
  // ----------------------------------------------------------------------------
  real last_fb = 0.0;
  real released_at, record_from, first_cycles;
  int  recorded = 0;
  bit  recording = 1'b0;

  always @(posedge clk_fb) last_fb = $realtime;

  initial begin
    load();
    void'($value$plusargs("fraction=%d", fraction));
    void'($value$plusargs("step=%d", step));
    void'($value$plusargs("settle=%f", settle));
    void'($value$plusargs("cycles=%d", cycles));
    if (fraction < -26214 || fraction > 26214 || cycles < 1 || settle < 0.0)
      $fatal(1, "spur_tb: ERROR fraction, cycles or settle out of range");
    n_div = 16.0 + fraction / 65536.0;
    target = 2.0 * n_div * F_REF;
    if (!$value$plusargs("band=%d", band)) band = pick_band(target);
    if (!$value$plusargs("vtune=%f", vtune)) vtune = solve_vtune(band, target);
    if (!$value$plusargs("gain=%d", gain))
      gain = $rtoi(16.0 * 127.0 / (n_div * F_REF * (dtc_delay[127] - dtc_delay[0])) + 0.5);
    if (!$value$plusargs("trim=%d", trim)) trim = nearest_trim(bb_offset);
    $display("# spur fraction %0d band %0d vtune %0.4f gain %0d trim %0d step %0d",
             fraction, band, vtune, gain, trim, step);

    analog.n_value = n_div;
    #1;
    rst_n = 1'b0;
    analog.set_vtune(vtune);
    #(RESET_RELEASE * PS - 1);
    rst_n = 1'b1;

    // reference on the clk_fb edges, then the pump released mid-cycle
    #((START - 2.5 * T_REF) * PS - $realtime);
    if (last_fb == 0.0) $fatal(1, "spur_tb: ERROR no clk_fb edge before the start");
    source.origin = last_fb - ref_rx_delay * PS;
    released_at = last_fb + 2.5 * T_REF * PS;
    #(released_at - $realtime);
    freeze = 1'b0;

    #(settle * PS);
    @(posedge clk_ref);
    $display("# record from %0.6e dtc_gain %0d trim %0d", $realtime * 1.0e-12, dtc_gain, trim_code);
    recording = 1'b1;
    wait (recorded == cycles);
    $display("dtc_gain_end = %0d", dtc_gain);
    $display("trim_end = %0d", trim_code);
    $finish;
  end

  // ----------------------------------------------------------------------------
  //  Output phase against an ideal clock at N f_ref
  // ----------------------------------------------------------------------------
  // Seconds of the output clock, positive when the output leads. The VCO
  // counts twice the output's cycles.
  always @(posedge clk_ref) if (recording && recorded < cycles) begin
    real output_cycles;
    output_cycles = 0.5 * analog.vco.cycles_at($realtime);
    if (recorded == 0) first_cycles = output_cycles;
    $display("phase %0d %0.6e", recorded,
             (output_cycles - first_cycles - n_div * recorded) / (n_div * F_REF));
    recorded++;
  end

  // Stop by simulated time whatever happens
  initial begin
    #1;
    #((START + settle + (cycles + 8) * T_REF) * PS + 1.0e6);
    $display("spur_tb: FAIL record incomplete at the time limit");
    $finish;
  end

endmodule
