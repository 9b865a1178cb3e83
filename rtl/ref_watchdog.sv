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

  // Reference toggle
  // Reset straight from rst_n, because its value only has to be known, not
  // aligned to either clock.
  logic toggle;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= !toggle;

  // Empty periods
  // The count waits two edges after reset, until the synchroniser holds a real
  // sample of the toggle, because the toggle runs on while clk_fb is in reset.
  logic       seen, seen_last, edge_seen;
  logic [1:0] warm, empty;

  sync2 toggle_sync (.clk(clk), .rst(rst), .d(toggle), .q(seen));

  assign edge_seen = seen ^ seen_last;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      warm      <= 2'd0;
      seen_last <= 1'b0;
      empty     <= 2'd0;
    end else begin
      warm      <= {warm[0], 1'b1};
      seen_last <= seen;
      if (edge_seen || !warm[1]) empty <= 2'd0;
      else if (empty != 2'd2)    empty <= empty + 2'd1;
    end

  // Sticky flag
  // One empty period happens with the reference present during pull-in, so
  // the flag needs the second one in a row.
  always_ff @(posedge clk or posedge rst)
    if (rst)
      ref_lost <= 1'b0;
    else if (lost_clear)
      ref_lost <= 1'b0;
    else if (armed && warm[1] && !edge_seen && empty != 2'd0)
      ref_lost <= 1'b1;

endmodule
