// ==============================================================================
//  fb_domain.sv         clk_fb domain: modulator, DTC code, LMS, servo
// ==============================================================================
`timescale 1ps/1ps

module fb_domain #(
    parameter int MMD_LATENCY  = 1,
    parameter int BB_LATENCY   = 2,
    parameter int SERVO_BITS   = 8,
    parameter bit TRIM_ON_FB   = 1'b1,
    parameter bit SERVO_FAST   = 1'b0
) (
    input  logic               clk_fb,
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               bb,
    input  logic signed [15:0] fraction,
    input  logic        [11:0] gain_preset,
    input  logic        [3:0]  lms_step,
    input  logic        [6:0]  trim_preset,
    input  logic               lms_en,
    input  logic               servo_en,
    input  logic               preset_load,
    input  logic               armed,
    input  logic               lost_clear,
    output logic               mod15,
    output logic               mod17,
    output logic        [6:0]  dtc_code,
    output logic        [6:0]  trim_code,
    output logic        [11:0] dtc_gain,
    output logic               loading,
    output logic               lopsided,
    output logic               ref_lost
);

  // Reset and controls
  logic rst;
  logic lms_run, servo_run, load, armed_fb, clear_fb, late;

  reset_sync reset_fb (.clk(clk_fb), .rst_n(rst_n), .rst(rst));

  sync2 lms_sync   (.clk(clk_fb), .rst(rst), .d(lms_en),      .q(lms_run));
  sync2 servo_sync (.clk(clk_fb), .rst(rst), .d(servo_en),    .q(servo_run));
  sync2 load_sync  (.clk(clk_fb), .rst(rst), .d(preset_load), .q(load));
  sync2 armed_sync (.clk(clk_fb), .rst(rst), .d(armed),       .q(armed_fb));
  sync2 clear_sync (.clk(clk_fb), .rst(rst), .d(lost_clear),  .q(clear_fb));
  sync2 bb_sync    (.clk(clk_fb), .rst(rst), .d(bb),          .q(late));

  assign loading = load;

  // Modulator and DTC code
  // The coder takes the LMS gain without the preset passed through on the
  // first clock after reset, because that mux does not fit in front of the
  // multiplier at the slow corner. The residue is still 0 on that clock, so
  // the product is 0 either way.
  logic [15:0] residue;
  logic [11:0] coder_gain;
  logic        brisk_pull;

  frac_modulator #(.MMD_LATENCY(MMD_LATENCY)) modulator (
      .clk(clk_fb), .rst(rst), .fraction(fraction),
      .mod15(mod15), .mod17(mod17), .residue(residue));

  dtc_coder coder (
      .clk(clk_fb), .rst(rst), .residue(residue), .gain(coder_gain), .code(dtc_code));

  // Gain and offset loops
  // Both hold their codes while the reference is lost. With SERVO_FAST the
  // servo acquires fast while the LMS is off or pulling in on a brisk
  // residue, because the LMS needs a balanced flop and each pull-in step
  // moves the flop's balance point with the sawtooth that the gain error
  // leaves.
  lms_gain #(.SIGN_DELAY(BB_LATENCY + 3)) lms (
      .clk(clk_fb), .rst(rst), .enable(lms_run && !ref_lost), .load(load),
      .residue(residue), .late(late), .step(lms_step), .preset(gain_preset),
      .gain(dtc_gain), .gain_registered(coder_gain), .lopsided(lopsided),
      .brisk_pull(brisk_pull));

  bb_servo #(.COUNT_BITS(SERVO_BITS), .TRIM_ON_FB(TRIM_ON_FB)) servo (
      .clk(clk_fb), .rst(rst), .enable(servo_run && !ref_lost),
      .fast(SERVO_FAST && (!lms_run || brisk_pull)), .load(load), .late(late), .preset(trim_preset),
      .trim(trim_code));

  // Reference watchdog
  ref_watchdog watchdog (
      .clk_ref(clk_ref), .rst_n(rst_n), .clk(clk_fb), .rst(rst),
      .armed(armed_fb), .lost_clear(clear_fb), .ref_lost(ref_lost));

endmodule
