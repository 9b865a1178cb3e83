// ==============================================================================
//  tb_watchdog.sv       reference watchdog trips on two empty periods
// ==============================================================================
`timescale 1ps/1ps

module tb_watchdog;

  logic clk_fb = 1'b0, clk_ref = 1'b0, rst_n, rst;
  logic armed = 1'b1, lost_clear = 1'b0, ref_lost;
  int   ref_phase = 2000;
  int   skip_from = -1, skip_count = 0;
  int   ref_cycle = 0;
  int   phases[4] = '{2000, 7900, 100, 4100};
  int   passed = 0, failed = 0;

  ref_watchdog dut (.clk_ref(clk_ref), .rst_n(rst_n), .clk(clk_fb), .rst(rst),
                    .armed(armed), .lost_clear(lost_clear), .ref_lost(ref_lost));

  // Clocks
  // clk_ref rises ref_phase after clk_fb edge k unless cycle k is skipped
  always #4000 clk_fb = !clk_fb;

  realtime missing_at;

  // A free-running reference of its own period replaces it while free > 0
  realtime free = 0.0;

  always @(posedge clk_fb) begin
    if (free > 0.0)
      ;
    else if (!(ref_cycle >= skip_from && ref_cycle < skip_from + skip_count)) begin
      clk_ref <= #(ref_phase) 1'b1;
      clk_ref <= #(ref_phase + 4000) 1'b0;
    end else if (ref_cycle == skip_from)
      missing_at = $realtime + ref_phase;
    ref_cycle <= ref_cycle + 1;
  end

  always begin
    wait (free > 0.0);
    #(free / 2.0) clk_ref = 1'b1;
    #(free / 2.0) clk_ref = 1'b0;
  end

  realtime rose_at;
  always @(posedge ref_lost) rose_at = $realtime;

  `include "check.svh"

  function automatic int cycle_now();
    return ref_cycle;
  endfunction

  // Drop MISSING reference edges and report whether ref_lost rose, and when,
  // in clk_fb periods after the first missing edge
  task automatic gap(input int missing, output bit tripped, output real latency);
    int start;
    tripped = 1'b0;
    latency = -1;
    start = cycle_now() + 2;
    skip_from = start;
    skip_count = missing;
    for (int k = 0; k < missing + 8; k++) begin
      @(posedge clk_fb);
      #100;
      if (ref_lost && !tripped) begin
        tripped = 1'b1;
        latency = (rose_at - missing_at) / 8000.0;
      end
    end
  endtask

  task automatic restart;
    lost_clear = 1'b1;
    repeat (3) @(posedge clk_fb);
    lost_clear = 1'b0;
    repeat (6) @(posedge clk_fb);
  endtask

  initial begin
    bit  tripped;
    real latency;

    #1 rst_n = 1'b0;
    rst = 1'b1;
    #100;
    check(ref_lost === 1'b0, "ref_lost known and low in reset");
    #20000 rst_n = 1'b1;
    @(posedge clk_fb);
    @(posedge clk_fb);
    rst = 1'b0;
    repeat (10) @(posedge clk_fb);
    check(ref_lost === 1'b0, "no trip with the reference present");

    for (int i = 0; i < 4; i++) begin
      ref_phase = phases[i];
      repeat (4) @(posedge clk_fb);

      gap(1, tripped, latency);
      check(!tripped, $sformatf("phase %0d: one empty period tripped", ref_phase));

      gap(2, tripped, latency);
      check(tripped, $sformatf("phase %0d: two empty periods did not trip", ref_phase));
      $display("phase %0d ps: trip %.3f periods after the first missing edge", ref_phase,
               latency);
      check(latency > 2.0 - ref_phase / 8000.0 - 0.01 && latency < 2.0 - ref_phase / 8000.0 + 0.01,
            $sformatf("phase %0d: trip %.3f periods after the first missing edge", ref_phase,
                      latency));
      repeat (20) @(posedge clk_fb);
      check(ref_lost, $sformatf("phase %0d: flag not sticky", ref_phase));
      restart();
      check(!ref_lost, $sformatf("phase %0d: lost_clear did not clear", ref_phase));
    end

    // Pull-in: the reference 1.5 % slower and faster than clk_fb, so that some
    // periods hold no edge and some hold two
    for (int i = 0; i < 2; i++) begin
      free = i == 0 ? 8120.0 : 7880.0;
      repeat (3000) @(posedge clk_fb);
      check(!ref_lost, $sformatf("reference at %0.0f ps tripped", free));
      free = 0.0;
      repeat (4) @(posedge clk_fb);
      restart();
    end

    // Disarmed
    armed = 1'b0;
    gap(5, tripped, latency);
    check(!tripped, "tripped while disarmed");
    armed = 1'b1;

    // Reference stopped for good, then a clear that cannot hold
    skip_from = cycle_now() + 2;
    skip_count = 1000;
    repeat (10) @(posedge clk_fb);
    check(ref_lost, "stopped reference not flagged");
    restart();
    check(ref_lost, "flag stayed clear with the reference still gone");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_watchdog failed");
    $finish;
  end

endmodule
