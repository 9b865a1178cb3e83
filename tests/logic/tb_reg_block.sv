// ==============================================================================
//  tb_reg_block.sv      register port, range checks and readback
// ==============================================================================
`timescale 1ps/1ps

module tb_reg_block;

  logic               clk = 1'b0, rst;
  logic               reg_write = 1'b0;
  logic        [2:0]  reg_address = 3'd0;
  logic        [15:0] reg_wdata = 16'd0, reg_rdata;
  logic        [15:0] status = 16'h1234, monitor = 16'h0456;
  logic               enable, manual_band, lms_off, servo_off;
  logic        [1:0]  start, refusal;
  logic signed [15:0] fraction;
  logic        [2:0]  band;
  logic        [6:0]  trim;
  logic        [11:0] gain;
  logic        [3:0]  lms_step;
  logic               start_request, stop_request, refused;
  int                 passed = 0, failed = 0;
  int                 starts = 0, stops = 0;

  reg_block dut (.*);

  always #4000 clk = !clk;
  always @(posedge clk) begin
    starts += start_request;
    stops  += stop_request;
  end

  `include "check.svh"

  task automatic write(input int address, input int value);
    @(negedge clk);
    reg_address = 3'(address);
    reg_wdata = 16'(value);
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  // reg_rdata follows the address without a clock
  logic [15:0] value_read;

  task automatic read(input int address);
    reg_address = 3'(address);
    #1;
    value_read = reg_rdata;
  endtask

  // A write that must be taken
  task automatic accept(input int address, input int value, input int expected);
    write(address, value);
    read(address);
    check(value_read == 16'(expected) && !refused,
          $sformatf("write %h to %0d read %h refused %b", 16'(value), address, value_read, refused));
  endtask

  // A write that must be refused for REASON and change nothing
  task automatic refuse(input int address, input int value, input int reason);
    logic [79:0] old_values, new_values;
    for (int a = 0; a < 5; a++) begin
      read(a);
      old_values[16*a +: 16] = value_read;
    end
    write(address, value);
    for (int a = 0; a < 5; a++) begin
      read(a);
      new_values[16*a +: 16] = value_read;
    end
    check(refused && refusal == 2'(reason),
          $sformatf("write %h to %0d: refused %b reason %0d, expected %0d", 16'(value), address,
                    refused, refusal, reason));
    check(old_values == new_values, $sformatf("refused write %h to %0d changed a register", 16'(value), address));
    write(0, 16'h0000);
    check(!refused, "CONTROL write did not clear the refusal");
  endtask

  initial begin
    #1 rst = 1'b1;
    #100;

    // Reset values
    read(0); check(value_read == 16'h0000, "CONTROL reset");
    read(1); check(value_read == 16'h0000, "FRACTION reset");
    read(2); check(value_read == 16'h4003, "BAND reset");
    read(3); check(value_read == 16'h03c6, "DTC_GAIN reset");
    read(4); check(value_read == 16'h0006, "LMS_STEP reset");
    read(5); check(value_read == 16'h1234, "STATUS not passed through");
    read(6); check(value_read == 16'h0456, "MONITOR not passed through");
    read(7); check(value_read == 16'h0000, "unknown address reads non-zero");
    #20000 rst = 1'b0;

    // Range edges taken
    accept(1, 26214, 26214);
    accept(1, -26214, -26214);
    check(fraction == -16'sd26214, "FRACTION output");
    accept(3, 16'h0010, 16'h0010);
    accept(3, 16'h07d0, 16'h07d0);
    check(gain == 12'h7d0, "DTC_GAIN output");
    accept(2, 16'hff05, 16'h7f05);
    check(band == 3'd5 && trim == 7'h7f, "BAND fields");
    accept(4, 16'hfff9, 16'h0009);
    check(lms_step == 4'd9, "LMS_STEP field");

    // Range edges refused, in both directions
    refuse(1, 26215, 1);
    refuse(1, -26215, 1);
    refuse(1, 16'h8000, 1);
    refuse(3, 16'h000f, 2);
    refuse(3, 16'h07d1, 2);
    refuse(3, 16'hf3c6, 2);
    refuse(5, 16'h0000, 3);
    refuse(6, 16'h0000, 3);
    refuse(7, 16'h0001, 3);
    refuse(0, 16'h0007, 3);

    // Start and stop requests, one cycle each, counted a cycle after the write
    repeat (2) @(negedge clk);
    starts = 0;
    stops = 0;
    write(0, 16'h003d);
    check(enable && start == 2'd2 && manual_band && lms_off && servo_off, "CONTROL fields");
    read(0); check(value_read == 16'h003d, "CONTROL readback");
    write(0, 16'h0000);
    repeat (2) @(negedge clk);
    check(starts == 1 && stops == 1, $sformatf("%0d start and %0d stop requests", starts, stops));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_reg_block failed");
    $finish;
  end

endmodule
