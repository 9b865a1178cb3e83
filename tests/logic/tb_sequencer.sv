// ==============================================================================
//  tb_sequencer.sv      band search, band steps and timeouts
// ==============================================================================
`timescale 1ps/1fs

module tb_sequencer;

  logic               clk = 1'b0, rst;
  logic               start_request = 1'b0, stop_request = 1'b0;
  logic signed [15:0] fraction_written = '0;
  logic               amp_ok = 1'b1, vt_low = 1'b0, vt_high = 1'b0, wide = 1'b0, ref_lost = 1'b0;
  logic               window_end = 1'b0, bb_zeros = 1'b1;
  logic        [9:0]  count = 10'd128;
  logic               window_restart;
  logic        [3:0]  state;
  logic        [2:0]  cause, band;
  logic               en_bias, en_vco, freeze, preset, align, pw_clear, gate, locked, lock_state;
  logic               lms_en, servo_en, preset_load, armed, lost_clear, integer_n;
  logic signed [15:0] fraction;
  logic        [11:0] gain_preset;
  logic        [6:0]  trim_preset;
  int                 passed = 0, failed = 0;

  sequencer dut (
      .clk(clk), .rst(rst), .start_request(start_request), .stop_request(stop_request),
      .start(2'd0), .manual_band(1'b0), .lms_off(1'b0), .servo_off(1'b0),
      .fraction_written(fraction_written), .band_written(3'd3), .trim_written(7'd64),
      .gain_written(12'h3c6), .amp_ok(amp_ok), .vt_low(vt_low), .vt_high(vt_high),
      .wide(wide), .ref_lost(ref_lost), .window_end(window_end), .count(count),
      .count_ok(1'b1), .phase_ok(1'b1), .vt_ok(1'b1), .amp_good(1'b1), .gap_free(1'b1),
      .bb_ones(1'b1), .bb_zeros(bb_zeros), .gap(1'b0), .window_restart(window_restart),
      .state(state), .cause(cause), .band(band), .en_bias(en_bias), .en_vco(en_vco),
      .freeze(freeze), .preset(preset), .align(align), .pw_clear(pw_clear), .gate(gate),
      .locked(locked), .lock_state(lock_state), .lms_en(lms_en), .servo_en(servo_en),
      .preset_load(preset_load), .armed(armed), .lost_clear(lost_clear),
      .integer_n(integer_n), .fraction(fraction), .gain_preset(gain_preset),
      .trim_preset(trim_preset));

  always #4000 clk = !clk;

  // Oscillator and monitor
  // A window counts 128 + (band - 4) * 1.5 + shift edges, rounded down, and
  // ends 128 cycles after it starts.
  real shift = 0.0;
  int  position = 0;

  always @(posedge clk) begin
    window_end <= 1'b0;
    if (window_restart) position <= 0;
    else if (position == 127) begin
      position   <= 0;
      window_end <= 1'b1;
      count      <= 10'(int'($floor(128.0 + (band - 4) * 1.5 + shift)));
    end else
      position <= position + 1;
  end

  `include "check.svh"

  task automatic cold_start(input int f, input real offset);
    fraction_written = 16'(f);
    shift = offset;
    rst = 1'b1;
    #20000 rst = 1'b0;
    @(negedge clk) start_request = 1'b1;
    @(negedge clk) start_request = 1'b0;
  endtask

  task automatic wait_state(input int target, input int cycles);
    for (int k = 0; k < cycles && state != 4'(target); k++) @(negedge clk);
  endtask

  // Search from a target of 128 + F / 8192 counts with the bank moved by SHIFT
  task automatic search(input int f, input real offset, input int fault, input int expected);
    string what;
    what = $sformatf("F %0d shift %.1f", f, offset);
    cold_start(f, offset);
    wait_state(4, 2000);
    if (fault) begin
      wait_state(8, 10);
      check(state == 4'd8 && cause == 3'd2, $sformatf("%s: state %0d cause %0d, expected FAULT 2", what, state, cause));
    end else begin
      repeat (3) @(negedge clk);
      check(state == 4'd4 && band == 3'(expected),
            $sformatf("%s: state %0d band %0d, expected ACQUIRE at band %0d", what, state, band, expected));
    end
  endtask

  initial begin
    // Known bands for targets inside the bank, both signs of F. At F = -26214
    // the band above the search's result lies nearer and is taken, and at
    // F = 26214 the result itself lies nearer.
    search(0, 0.0, 0, 4);
    search(0, 1.0, 0, 3);
    search(26214, 0.0, 0, 6);
    search(-26214, 0.0, 0, 2);
    search(0, -5.5, 0, 7);
    search(0, 5.5, 0, 0);

    // Exactly two counts beyond band 7 and band 0 is still within reach
    search(0, -6.5, 0, 7);
    search(0, 8.5, 0, 0);

    // Targets beyond the reach of band 7 and band 0, each way round
    search(0, -8.5, 1, 0);
    search(26214, -6.0, 1, 0);
    search(0, 9.0, 1, 0);
    search(-26214, 6.0, 1, 0);

    // A railed vtune steps the band only after 512 cycles
    cold_start(0, 0.0);
    wait_state(4, 2000);
    repeat (40) @(negedge clk);
    vt_high = 1'b1;
    repeat (505) @(negedge clk);
    check(band == 3'd4 && state == 4'd4, $sformatf("band %0d before 512 railed cycles", band));
    repeat (10) @(negedge clk);
    check(band == 3'd5, $sformatf("band %0d after 512 railed cycles, expected 5", band));
    wait_state(8, 4000);
    check(state == 4'd8 && cause == 3'd3 && band == 3'd7,
          $sformatf("railed high ended in state %0d cause %0d band %0d", state, cause, band));
    vt_high = 1'b0;

    // Calibration with a bang-bang flag stuck at one
    bb_zeros = 1'b0;
    cold_start(0, 0.0);
    wait_state(5, 3000);
    check(state == 4'd5, "CALIBRATE not reached");
    wait_state(8, 16 * 128 + 10);
    check(state == 4'd8 && cause == 3'd5, $sformatf("stuck flag gave state %0d cause %0d", state, cause));
    bb_zeros = 1'b1;

    // No amplitude
    amp_ok = 1'b0;
    cold_start(0, 0.0);
    wait_state(8, 256 + 512 + 10);
    check(state == 4'd8 && cause == 3'd1, $sformatf("no amplitude gave state %0d cause %0d", state, cause));
    amp_ok = 1'b1;

    // A clean start reaches LOCKED with the gate open
    cold_start(0, 0.0);
    wait_state(6, 3000);
    repeat (3) @(negedge clk);
    check(state == 4'd6 && gate && locked && !freeze, "clean start did not open the gate");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_sequencer failed");
    $finish;
  end

endmodule
