// ==============================================================================
//  coldstart_tb.sv      IP model from reset to the lock flag
// ==============================================================================
`timescale 1ps/1fs

module coldstart_tb;

  import model_params::*;

  // ----------------------------------------------------------------------------
  //  Settings
  // ----------------------------------------------------------------------------
  int  fraction = 16384;
  int  gain     = -1;
  int  step     = -1;
  int  band     = -1;
  real phase    = 0.0;
  real reset_at = 100.0e-9;
  real stop     = 40.0e-6;
  real hold     = 2.0e-6;
  real loss_at  = -1.0;
  real loss_for = 10.0e-6;

  logic        ref_in, clk_i, clk_q, clk_ib, clk_qb, lock, ref_lost;
  logic [9:0]  monitor_count;
  logic        rst_n;
  logic        reg_write   = 1'b0;
  logic [2:0]  reg_address = 3'd0;
  logic [15:0] reg_wdata   = 16'd0;
  logic [15:0] reg_rdata;

  reference_source source (.clock(ref_in));

  ip_model dut (
      .ref_in(ref_in), .clk_i(clk_i), .clk_q(clk_q), .clk_ib(clk_ib), .clk_qb(clk_qb),
      .lock(lock), .ref_lost(ref_lost), .monitor_count(monitor_count), .rst_n(rst_n),
      .reg_write(reg_write), .reg_address(reg_address), .reg_wdata(reg_wdata),
      .reg_rdata(reg_rdata));

  // One write, set up on a falling reference edge and taken on the next rise
  task automatic write_register(input int address, input int value);
    @(negedge dut.clk_ref);
    reg_address = 3'(address);
    reg_wdata   = 16'(value);
    reg_write   = 1'b1;
    @(negedge dut.clk_ref);
    reg_write   = 1'b0;
  endtask

  // A value register must read back as written
  task automatic check_register(input int address, input int value);
    reg_address = 3'(address);
    #1;
    if (reg_rdata !== 16'(value))
      $fatal(1, "coldstart_tb: ERROR register %0d reads %h after a write of %h",
             address, reg_rdata, 16'(value));
  endtask

  // ----------------------------------------------------------------------------
  //  Sequence
  // ----------------------------------------------------------------------------
  real released;
  real restarted = -1.0;
  real locked_at = -1.0;
  int  drops = 0;

  initial begin
    void'($value$plusargs("fraction=%d", fraction));
    void'($value$plusargs("gain=%d", gain));
    void'($value$plusargs("step=%d", step));
    void'($value$plusargs("band=%d", band));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("stop=%f", stop));
    void'($value$plusargs("hold=%f", hold));
    void'($value$plusargs("loss_at=%f", loss_at));
    void'($value$plusargs("loss_for=%f", loss_for));
    if (fraction < -26214 || fraction > 26214) begin
      $fatal(1, "coldstart_tb: ERROR fraction %0d out of range", fraction);
    end
    source.origin = phase * PS;
    $display("# coldstart fraction %0d reference phase %0.3e", fraction, phase);

    // rst_n falls from unknown so that every asynchronous reset sees an edge
    #1 rst_n = 1'b0;
    #(reset_at * PS - 1);
    rst_n = 1'b1;
    released = $realtime;

    // the logic leaves reset on the second reference edge
    repeat (2) @(posedge dut.clk_ref);
    write_register(1, fraction);
    if (gain >= 0) write_register(3, gain);
    if (step >= 0) write_register(4, step);
    if (band >= 0) write_register(2, 16'h4000 | band);
    check_register(1, fraction);
    if (gain >= 0) check_register(3, gain);
    if (step >= 0) check_register(4, step);
    if (band >= 0) check_register(2, 16'h4000 | band);
    write_register(0, 16'h0001);

    wait (lock === 1'b1);
    locked_at = $realtime;
    $display("lock_time = %0.6e", (locked_at - released) * 1.0e-12);
    $display("# locked at band %0d, vtune %0.4f V, VCO %0.6e Hz", dut.analog.band,
             dut.analog.vtune, dut.analog.frequency);
    if (loss_at >= 0.0) begin
      #(loss_at * PS);
      source.running = 1'b0;
      $display("# reference stopped at %0.6e", $realtime * 1.0e-12);
      #(loss_for * PS);
      source.running = 1'b1;
      restarted = $realtime;
      $display("# reference restarted at %0.6e", restarted * 1.0e-12);
      drops = 0;
      locked_at = -1.0;
      wait (lock === 1'b1);
      locked_at = $realtime;
      $display("relock_time = %0.6e", (locked_at - restarted) * 1.0e-12);
    end
    #(hold * PS);
    $display("lock_drops = %0d", drops);
    $finish;
  end

  always @(negedge lock) if (locked_at >= 0.0) drops++;

  initial begin
    #1;
    #(stop * PS - 1);
    if (restarted >= 0.0 && locked_at < 0.0)
      $display("coldstart_tb: FAIL no relock within %0.3e s of the restart",
               (stop * PS - restarted) * 1.0e-12);
    else if (locked_at < 0.0)
      $display("coldstart_tb: FAIL no lock within %0.3e s of reset release", stop - reset_at);
    else
      $display("coldstart_tb: FAIL stop time reached during the hold or the outage");
    $finish;
  end

endmodule
