// ==============================================================================
//  synth_logic.sv       logic top of the quadrature synthesizer
// ==============================================================================
`timescale 1ps/1ps

module synth_logic (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        bb,
    input  logic        amp_ok,
    input  logic        vt_low,
    input  logic        vt_high,
    input  logic        wide,
    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        lock,
    output logic        ref_lost,
    output logic [9:0]  monitor_count,
    output logic        en_bias,
    output logic        en_vco,
    output logic [2:0]  band,
    output logic        gate_en,
    output logic        freeze,
    output logic        preset,
    output logic        pw_clear,
    output logic        align,
    output logic        mod15,
    output logic        mod17,
    output logic [6:0]  dtc_code,
    output logic [6:0]  trim_code
);

  // Reset and synchronisers
  logic rst;
  logic amp_sync, low_sync, high_sync, wide_sync, bb_sync, lost_sync;

  reset_sync reset_ref (.clk(clk_ref), .rst_n(rst_n), .rst(rst));

  sync2 amp_in  (.clk(clk_ref), .rst(rst), .d(amp_ok),   .q(amp_sync));
  sync2 low_in  (.clk(clk_ref), .rst(rst), .d(vt_low),   .q(low_sync));
  sync2 high_in (.clk(clk_ref), .rst(rst), .d(vt_high),  .q(high_sync));
  sync2 wide_in (.clk(clk_ref), .rst(rst), .d(wide),     .q(wide_sync));
  sync2 bb_in   (.clk(clk_ref), .rst(rst), .d(bb),       .q(bb_sync));
  sync2 lost_in (.clk(clk_ref), .rst(rst), .d(ref_lost), .q(lost_sync));

  // Registers
  logic               enable, manual_band, lms_off, servo_off;
  logic        [1:0]  start, refusal;
  logic signed [15:0] fraction_written;
  logic        [2:0]  band_written;
  logic        [6:0]  trim_written;
  logic        [11:0] gain_written;
  logic        [3:0]  lms_step;
  logic               start_request, stop_request, refused;
  logic        [15:0] status, monitor;

  reg_block registers (
      .clk(clk_ref), .rst(rst), .reg_write(reg_write), .reg_address(reg_address),
      .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .status(status), .monitor(monitor),
      .enable(enable), .start(start), .manual_band(manual_band), .lms_off(lms_off),
      .servo_off(servo_off), .fraction(fraction_written), .band(band_written),
      .trim(trim_written), .gain(gain_written), .lms_step(lms_step),
      .start_request(start_request), .stop_request(stop_request), .refused(refused),
      .refusal(refusal));

  // Lock monitor
  logic [9:0] fb_gray;
  logic       window_restart, window_end, count_ok, phase_ok, vt_ok, amp_good;
  logic       gap_free, bb_ones, bb_zeros, gap, window_clear;

  fb_counter fb_edges (.clk_fb(clk_fb), .rst_n(rst_n), .gray(fb_gray));

  lock_monitor monitor_window (
      .clk(clk_ref), .rst(rst), .restart(window_restart), .fb_gray(fb_gray),
      .wide(wide_sync), .vt_inside(!low_sync && !high_sync), .amp_ok(amp_sync),
      .bb(bb_sync), .window_end(window_end), .count(monitor_count), .count_ok(count_ok),
      .phase_ok(phase_ok), .vt_ok(vt_ok), .amp_good(amp_good), .gap_free(gap_free),
      .bb_ones(bb_ones), .bb_zeros(bb_zeros), .gap(gap), .pw_clear(window_clear));

  // Sequencer outputs
  logic        [3:0]  state;
  logic        [2:0]  cause;
  logic               freeze_state, gate_state, pw_clear_state, locked, lock_state;
  logic               lms_en, servo_en, preset_load, armed, lost_clear, integer_n;
  logic signed [15:0] fraction;
  logic        [11:0] gain_preset;
  logic        [6:0]  trim_preset;

  // LMS settling
  // The phase counts as good only while the LMS gain holds still, because a
  // gain still pulling in leaves a sawtooth error at the PFD that PW_DET
  // never sees. Over the last two windows the gain may move by an eighth of
  // the most that the LMS can move it at the written step, 8 sixteenths at
  // LMS_STEP = 6, and a window restart starts the span afresh. The gain
  // crosses from clk_fb as a bus and moves one step at a time, so a
  // synchronised sample is taken only within half that limit (at least two
  // sixteenths) of the one before, which rejects a word caught across a
  // carry.
  //
  // A preset written just before a start reaches the sample only after the
  // load has crossed into clk_fb and the gain has come back, several edges
  // later. The marks therefore follow the sample until the load has been
  // seen to end in clk_fb and GAIN_RETURN more edges have passed, and no
  // window counts as still before then. Where updates are rare or weakly
  // correlated the gain can move slowly while far off, so a window also
  // fails while the LMS reports its recent updates as lopsided.
  localparam int GAIN_RETURN = 4;

  logic        [11:0] dtc_gain, gain_meta, gain_sync, gain_last, gain_held;
  logic        [11:0] gain_mark, gain_mark_before;
  logic signed [12:0] gain_step, gain_moved;
  logic signed [12:0] gain_limit, gain_accept;
  logic               gain_quiet, gain_pending, loading, loading_back;
  logic               lopsided, lopsided_sync;
  logic        [2:0]  gain_return;

  sync2 load_back   (.clk(clk_ref), .rst(rst), .d(loading),  .q(loading_back));
  sync2 lopsided_in (.clk(clk_ref), .rst(rst), .d(lopsided), .q(lopsided_sync));

  assign gain_step    = $signed({1'b0, gain_sync}) - $signed({1'b0, gain_last});
  assign gain_moved   = $signed({1'b0, gain_held}) - $signed({1'b0, gain_mark_before});
  assign gain_limit   = (lms_step <= 4'd6) ? 13'sd8 <<< (4'd6 - lms_step)
                                          : 13'sd8 >>> (lms_step - 4'd6);
  assign gain_accept  = (gain_limit > 13'sd4) ? gain_limit >>> 1 : 13'sd2;
  assign gain_pending = preset_load || loading_back || gain_return != 3'd0;
  assign gain_quiet   = gain_moved <= gain_limit && gain_moved >= -gain_limit
                        && !gain_pending && !lopsided_sync;

  always_ff @(posedge clk_ref or posedge rst)
    if (rst) begin
      gain_meta        <= '0;
      gain_sync        <= '0;
      gain_last        <= '0;
      gain_held        <= '0;
      gain_mark        <= '0;
      gain_mark_before <= '0;
      gain_return      <= '0;
    end else begin
      gain_meta <= dtc_gain;
      gain_sync <= gain_meta;
      gain_last <= gain_sync;
      if (gain_step <= gain_accept && gain_step >= -gain_accept) gain_held <= gain_sync;

      if (preset_load || loading_back) gain_return <= 3'(GAIN_RETURN);
      else if (gain_return != 3'd0)    gain_return <= gain_return - 3'd1;

      if (window_restart || gain_pending) begin
        gain_mark        <= gain_held;
        gain_mark_before <= gain_held;
      end else if (window_end) begin
        gain_mark        <= gain_held;
        gain_mark_before <= gain_mark;
      end
    end

  // Sequencer
  sequencer control (
      .clk(clk_ref), .rst(rst), .start_request(start_request), .stop_request(stop_request),
      .start(start), .manual_band(manual_band), .lms_off(lms_off), .servo_off(servo_off),
      .fraction_written(fraction_written), .band_written(band_written),
      .trim_written(trim_written), .gain_written(gain_written), .amp_ok(amp_sync),
      .vt_low(low_sync), .vt_high(high_sync), .wide(wide_sync), .ref_lost(lost_sync),
      .window_end(window_end), .count(monitor_count), .count_ok(count_ok),
      .phase_ok(phase_ok && gain_quiet), .vt_ok(vt_ok), .amp_good(amp_good),
      .gap_free(gap_free), .bb_ones(bb_ones), .bb_zeros(bb_zeros), .gap(gap),
      .window_restart(window_restart),
      .state(state), .cause(cause), .band(band), .en_bias(en_bias), .en_vco(en_vco),
      .freeze(freeze_state), .preset(preset), .align(align), .pw_clear(pw_clear_state),
      .gate(gate_state), .locked(locked), .lock_state(lock_state), .lms_en(lms_en),
      .servo_en(servo_en), .preset_load(preset_load), .armed(armed),
      .lost_clear(lost_clear), .integer_n(integer_n), .fraction(fraction),
      .gain_preset(gain_preset), .trim_preset(trim_preset));

  // clk_fb domain
  fb_domain #(.SERVO_FAST(1'b1)) core (
      .clk_fb(clk_fb), .clk_ref(clk_ref), .rst_n(rst_n), .bb(bb),
      .fraction(integer_n ? 16'sd0 : fraction), .gain_preset(gain_preset),
      .lms_step(lms_step), .trim_preset(trim_preset), .lms_en(lms_en),
      .servo_en(servo_en), .preset_load(preset_load), .armed(armed),
      .lost_clear(lost_clear), .mod15(mod15), .mod17(mod17), .dtc_code(dtc_code),
      .trim_code(trim_code), .dtc_gain(dtc_gain), .loading(loading), .lopsided(lopsided),
      .ref_lost(ref_lost));

  // Paths without a clock
  // ref_lost and, in LOCKED, a wide pump pulse act here without clk_ref,
  // which stops with the reference. The window's own flag clear is held off
  // in LOCKED, because clearing wide there would release the freeze before
  // the sequencer has taken it over.
  assign freeze   = freeze_state || ref_lost || (lock_state && wide);
  assign gate_en  = gate_state && amp_ok && !ref_lost && !wide;
  assign lock     = locked && amp_ok && !ref_lost && !wide;
  assign pw_clear = pw_clear_state || (window_clear && !lock_state);

  // Readback
  assign status  = {amp_sync, band, refusal, refused, lost_sync, lock, cause, state};
  assign monitor = {3'd0, bb_ones && bb_zeros, vt_ok, phase_ok, monitor_count};

endmodule
