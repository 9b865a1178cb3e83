// ==============================================================================
//  tb_lms.sv            LMS gain converges around a loop of known transfer
// ==============================================================================
`timescale 1ps/1ps

module tb_lms;

  // Loop around the logic
  // The DTC delays each edge by (code - 1) / TRUE_GAIN input periods and the
  // loop, a type-II error transfer with other coefficients than the logic's
  // own copy, tracks the slow part of the error. The bang-bang flop samples
  // the sign of what is left, 200 ps after the edge.
  localparam real TRUE_GAIN = 100.0;
  localparam real KP        = 0.10;
  localparam real KI        = 0.006;

  logic              clk_fb = 1'b0, clk_ref = 1'b0, rst_n, bb = 1'b0;
  logic signed [15:0] fraction;
  logic        [11:0] gain_preset;
  logic              lms_en = 1'b0, invert = 1'b0;
  logic              mod15, mod17, ref_lost;
  logic        [6:0] dtc_code, trim_code;
  logic       [11:0] dtc_gain;
  real               track, integral, error;
  int                passed = 0, failed = 0;

  fb_domain dut (
      .clk_fb(clk_fb), .clk_ref(clk_ref), .rst_n(rst_n), .bb(bb), .fraction(fraction),
      .gain_preset(gain_preset), .lms_step(4'd6), .trim_preset(7'd64), .lms_en(lms_en),
      .servo_en(1'b0), .preset_load(1'b0), .armed(1'b0), .lost_clear(1'b0),
      .mod15(mod15), .mod17(mod17), .dtc_code(dtc_code), .trim_code(trim_code),
      .dtc_gain(dtc_gain), .ref_lost(ref_lost));

  always #4000 clk_fb = !clk_fb;
  always @(posedge clk_fb) clk_ref <= #2000 !clk_ref;

  // Values read here are those before the edge. The accumulator holds the phase lead
  // of the edge two after this one.
  real ahead[2];

  always @(posedge clk_fb) begin
    error    = (dtc_code - 1) / TRUE_GAIN - ahead[1] - track;
    ahead[1] = ahead[0];
    ahead[0] = dut.modulator.acc / 65536.0;
    track    = track + KP * error + integral;
    integral = integral + KI * error;
    bb <= #200 ((error > 0.0) ^ invert);
  end

  `include "check.svh"

  task automatic run(input int f, input int start, input int cycles, output real mean);
    fraction = 16'(f);
    gain_preset = 12'(start);
    track = 0.0;
    integral = 0.0;
    rst_n = 1'b0;
    repeat (3) @(negedge clk_fb);
    rst_n = 1'b1;
    lms_en = 1'b1;
    mean = 0.0;
    for (int k = 0; k < cycles; k++) begin
      @(negedge clk_fb);
      if (k >= cycles - 2000) mean += dtc_gain / 2000.0;
    end
    lms_en = 1'b0;
  endtask

  int fractions[5] = '{16384, -26214, 655, 256, -1024};
  int starts[2]    = '{1920, 1280};

  initial begin
    real mean;

    #1 rst_n = 1'b0;
    fraction = '0;
    gain_preset = 12'd1600;
    #100;
    check(!$isunknown({mod15, mod17, dtc_code, trim_code, dtc_gain, ref_lost}),
          "unknown output in reset");

    // 20 % off either way must settle within 0.25 % of 1600
    for (int i = 0; i < 5; i++)
      for (int j = 0; j < 2; j++) begin
        run(fractions[i], starts[j], 20000, mean);
        $display("F %6d start %0d: mean gain %.1f (true 1600)", fractions[i], starts[j], mean);
        check(mean > 1596.0 && mean < 1604.0,
              $sformatf("F %0d start %0d settled at %.1f", fractions[i], starts[j], mean));
      end

    // An inverted sign must drive a high gain further up
    invert = 1'b1;
    run(16384, 1700, 4000, mean);
    invert = 1'b0;
    $display("inverted sign from 1700: mean gain %.1f", mean);
    check(mean > 1800.0, $sformatf("inverted sign held the gain at %.1f", mean));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_lms failed");
    $finish;
  end

endmodule
