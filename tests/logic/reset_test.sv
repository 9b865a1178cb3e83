// ==============================================================================
//  reset_test.sv        unknown outputs of synth_logic after reset
// ==============================================================================
`timescale 1ps/1ps

module reset_test;

  logic        clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'bx;
  logic        bb = 1'b0, amp_ok = 1'b0, vt_low = 1'b0, vt_high = 1'b0, wide = 1'b0;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_address = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic        lock, ref_lost, en_bias, en_vco, gate_en, freeze, preset, pw_clear, align;
  logic        mod15, mod17;
  logic [9:0]  monitor_count;
  logic [2:0]  band;
  logic [6:0]  dtc_code, trim_code;

  synth_logic dut (.*);

  // Clocks at unrelated phases, and a toggling bang-bang flag
  always #4000 clk_ref = !clk_ref;
  always #3950 clk_fb  = !clk_fb;
  always @(posedge clk_fb) bb <= !bb;

  // Output ports with any bit at x or z
  function automatic int unknown_ports();
    int count;
    count = 0;
    count += $isunknown(reg_rdata);
    count += $isunknown(lock);
    count += $isunknown(ref_lost);
    count += $isunknown(monitor_count);
    count += $isunknown(en_bias);
    count += $isunknown(en_vco);
    count += $isunknown(band);
    count += $isunknown(gate_en);
    count += $isunknown(freeze);
    count += $isunknown(preset);
    count += $isunknown(pw_clear);
    count += $isunknown(align);
    count += $isunknown(mod15);
    count += $isunknown(mod17);
    count += $isunknown(dtc_code);
    count += $isunknown(trim_code);
    return count;
  endfunction

  int unknown_in_reset, unknown_after, unknown_read;

  initial begin
    // The counter must see an unknown port, so the count is known to work
    if (unknown_ports() == 0) begin
      $display("reset_test: ERROR outputs known before any reset, the count cannot be trusted");
      $finish(1);
    end

    #10000 rst_n = 1'b0;
    repeat (4) @(posedge clk_ref);
    #1000;
    unknown_in_reset = unknown_ports();

    rst_n = 1'b1;
    amp_ok = 1'b1;
    repeat (8) @(posedge clk_ref);
    #1000;
    unknown_after = unknown_ports();

    unknown_read = 0;
    for (int address = 0; address < 8; address++) begin
      reg_address = 3'(address);
      #1;
      if ($isunknown(reg_rdata)) begin
        unknown_read++;
        $display("unknown reg_rdata at address %0d", address);
      end
    end

    $display("unknown output ports: %0d in reset, %0d after, %0d register reads",
             unknown_in_reset, unknown_after, unknown_read);
    $display("reset_unknown_outputs = %0d", unknown_in_reset + unknown_after + unknown_read);
    $finish;
  end

endmodule
