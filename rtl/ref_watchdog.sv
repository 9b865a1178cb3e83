// ==============================================================================
//  ref_watchdog.sv      loss-of-reference flag clocked by clk_fb
// ==============================================================================
`timescale 1ps/1ps

module ref_watchdog (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic clk,
    input  logic rst,
    input  logic armed,
    input  logic lost_clear,
    output logic ref_lost
);

  // Reference count
  // A two-bit Gray count, so that two reference edges in one clk_fb period
  // read as two and not as none. Reset straight from rst_n, because its value
  // only has to be known, not aligned to either clock.
  logic [1:0] ref_gray;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_gray <= 2'b00;
    else        ref_gray <= {ref_gray[0], !ref_gray[1]};

  // Empty periods
  // A period is empty when the count sampled at its closing edge equals the
  // one sampled at its opening edge. The count waits two edges after reset,
  // until both samples are real ones, because the reference count runs on
  // while clk_fb is in reset.
  logic [1:0] sample, last, warm;
  logic       quiet;

  assign quiet = warm[1] && sample == last;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      warm   <= 2'd0;
      sample <= 2'd0;
      last   <= 2'd0;
    end else begin
      warm   <= {warm[0], 1'b1};
      sample <= ref_gray;
      last   <= sample;
    end

  // Flag
  // One empty period happens with the reference present during pull-in, so
  // the flag needs a second one in a row. To keep the freeze within 2.5
  // periods, the second period is judged from the unsynchronised count at its
  // closing edge. That input can only change near the edge when the period
  // before held an edge, because two empty periods in a row cannot occur while
  // clk_fb runs under twice the reference rate, so quiet holds the flag's input
  // at a steady 0 whenever the count may be moving. Time the path from ref_gray
  // as asynchronous.
  always_ff @(posedge clk or posedge rst)
    if (rst)
      ref_lost <= 1'b0;
    else if (lost_clear)
      ref_lost <= 1'b0;
    else if (armed && quiet && ref_gray == sample)
      ref_lost <= 1'b1;

endmodule
