// ==============================================================================
//  tb_lock_monitor.sv   window counts, flags, gaps and the flag clear
// ==============================================================================
`timescale 1ps/1fs

module tb_lock_monitor;

  logic       clk = 1'b0, clk_fb = 1'b0, rst, restart = 1'b0;
  logic [9:0] fb_gray;
  logic       wide = 1'b0, vt_inside = 1'b1, amp_ok = 1'b1, bb = 1'b0;
  logic       window_end, count_ok, phase_ok, vt_ok, amp_good, gap_free, bb_ones, bb_zeros;
  logic       gap, pw_clear;
  logic [9:0] count;
  bit         clk_running = 1'b1, bb_toggles = 1'b0;
  realtime    fb_half = 4000.0;
  int         passed = 0, failed = 0;

  fb_counter counter (.clk_fb(clk_fb), .rst_n(!rst), .gray(fb_gray));

  lock_monitor dut (
      .clk(clk), .rst(rst), .restart(restart), .fb_gray(fb_gray), .wide(wide),
      .vt_inside(vt_inside), .amp_ok(amp_ok), .bb(bb), .window_end(window_end),
      .count(count), .count_ok(count_ok), .phase_ok(phase_ok), .vt_ok(vt_ok),
      .amp_good(amp_good), .gap_free(gap_free), .bb_ones(bb_ones), .bb_zeros(bb_zeros),
      .gap(gap), .pw_clear(pw_clear));

  // clk_ref stops low while clk_running is clear; clk_fb runs on its own
  always begin
    #4000;
    if (clk_running) clk = !clk;
  end

  always begin
    #(fb_half) clk_fb = !clk_fb;
  end

  always @(posedge clk) if (bb_toggles) bb <= !bb;

  `include "check.svh"

  task automatic next_window;
    @(posedge window_end);
    @(negedge clk);
  endtask

  // Counts a whole window of clk_fb at EDGES edges per 128 reference cycles
  task automatic rate(input int edges);
    fb_half = 4000.0 * 128.0 / edges + 0.0;
    next_window();
    next_window();
    check(count == 10'(edges), $sformatf("%0d edges counted as %0d", edges, count));
    check(count_ok == (edges >= 127 && edges <= 129),
          $sformatf("count_ok %b at %0d edges", count_ok, edges));
  endtask

  initial begin
    #1 rst = 1'b1;
    #20000 rst = 1'b0;
    next_window();

    // Counts and the lock range, on both sides
    rate(128);
    rate(129);
    rate(127);
    rate(130);
    rate(126);
    rate(136);
    rate(120);
    rate(128);
    check(phase_ok && vt_ok && amp_good && gap_free, "flags low in a clean window");
    check(bb_zeros && !bb_ones, "bb held low read as ones");

    // One bad cycle spoils its window
    next_window();
    #(40100.0);
    vt_inside = 1'b0;
    @(negedge clk) vt_inside = 1'b1;
    amp_ok = 1'b0;
    @(negedge clk) amp_ok = 1'b1;
    bb_toggles = 1'b1;
    next_window();
    check(!vt_ok && !amp_good, "vtune or amplitude excursion not seen");
    check(bb_ones && bb_zeros, "toggling bb not seen both ways");
    next_window();
    check(vt_ok && amp_good, "excursion held into the next window");
    bb_toggles = 1'b0;

    // A wide pulse fails its window and is cleared at the next one
    #(40100.0);
    wide = 1'b1;
    next_window();
    check(!phase_ok, "wide pulse not seen");
    check(pw_clear, "no clear at the window start");
    @(negedge clk);
    @(negedge clk);
    wide = 1'b0;
    check(!pw_clear, "clear longer than two cycles");
    next_window();
    check(phase_ok, "flag still counted after its clear");

    // A stopped reference spoils the window in which it returns
    clk_running = 1'b0;
    #(2.0e6);
    clk_running = 1'b1;
    next_window();
    check(!gap_free, "reference gap not seen");
    next_window();
    check(gap_free && count == 10'd128, "window after the gap");

    // A restart holds off the end of the window
    repeat (60) @(negedge clk);
    restart = 1'b1;
    @(negedge clk) restart = 1'b0;
    repeat (120) begin
      @(posedge clk);
      #1;
      check(!window_end, "window ended early after a restart");
    end
    next_window();
    check(count == 10'd128, "restarted window count");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_lock_monitor failed");
    $finish;
  end

endmodule
