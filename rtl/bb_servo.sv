// ==============================================================================
//  bb_servo.sv          bang-bang offset servo on BB_TRIM
// ==============================================================================
`timescale 1ps/1ps

module bb_servo #(
    parameter int COUNT_BITS = 8,
    parameter bit TRIM_ON_FB = 1'b1,
    parameter int FAST_TOP   = 1
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       enable,
    input  logic       fast,
    input  logic       load,
    input  logic       late,
    input  logic [6:0] preset,
    output logic [6:0] trim
);

  localparam logic signed [COUNT_BITS-1:0] TOP = (1 << (COUNT_BITS - 1)) - 1;

  localparam int HASTE_MAX = COUNT_BITS - 2;

  logic signed [COUNT_BITS-1:0] count, top, slow_top;
  logic                         ones_full, zeros_full, lower, lowered, stepped;
  logic [2:0]                   haste;

  // Acquisition
  // The fast mode steps on FAST_TOP + 1 net decisions, so the trim reaches the
  // flop's offset in a few hundred cycles instead of one step per 128.
  //
  // In the slow mode a step in the same direction as the one before halves the
  // count for the next, down to FAST_TOP + 1, and a reversal restores it. A
  // balanced flop dithers the trim between two codes and keeps the full count,
  // while a balance point that moves, as when the LMS pulls the DTC gain in,
  // is followed within a few steps.
  assign slow_top   = TOP >>> haste;
  assign top        = (fast || slow_top < COUNT_BITS'(FAST_TOP)) ? COUNT_BITS'(FAST_TOP) : slow_top;
  assign ones_full  = late  && (count >= top);
  assign zeros_full = !late && (count <= -top);

  // With the trim in clk_fb's path to the flop's clock, too many ones mean the
  // flop's clock comes late, so the trim goes down. A trim on the reference
  // side (TRIM_ON_FB = 0) moves the other way.
  assign lower = ones_full ^ !TRIM_ON_FB;

  // The preset is passed straight through until the first clock after reset
  // has loaded it, so that reset needs no load of a variable value.
  logic       fresh;
  logic [6:0] held;

  assign trim = fresh ? preset : held;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      fresh   <= 1'b1;
      count   <= '0;
      held    <= '0;
      haste   <= '0;
      lowered <= 1'b0;
      stepped <= 1'b0;
    end else begin
      fresh <= 1'b0;
      if (fresh || load) begin
        count   <= '0;
        held    <= preset;
        haste   <= '0;
        stepped <= 1'b0;
      end else if (enable) begin
        if (ones_full || zeros_full) begin
          count   <= '0;
          lowered <= lower;
          stepped <= 1'b1;
          if (!stepped || lower != lowered) haste <= '0;
          else if (haste != 3'(HASTE_MAX))  haste <= haste + 3'd1;
          if (lower && held != 7'd0)
            held <= held - 7'd1;
          else if (!lower && held != 7'd127)
            held <= held + 7'd1;
        end else
          count <= late ? count + 1'b1 : count - 1'b1;
      end
    end

endmodule
