// ==============================================================================
//  lock_monitor.sv      clk_fb count and lock checks over 128-cycle windows
// ==============================================================================
`timescale 1ps/1ps

module lock_monitor (
    input  logic       clk,
    input  logic       rst,
    input  logic       restart,
    input  logic [9:0] fb_gray,
    input  logic       wide,
    input  logic       vt_inside,
    input  logic       amp_ok,
    input  logic       bb,
    output logic       window_end,
    output logic [9:0] count,
    output logic       count_ok,
    output logic       phase_ok,
    output logic       vt_ok,
    output logic       amp_good,
    output logic       gap_free,
    output logic       bb_ones,
    output logic       bb_zeros,
    output logic       gap,
    output logic       pw_clear
);

  // clk_fb count in clk_ref
  logic [9:0] gray_meta, gray_sync, edges, edges_last, delta;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      gray_meta  <= '0;
      gray_sync  <= '0;
      edges_last <= '0;
    end else begin
      gray_meta  <= fb_gray;
      gray_sync  <= gray_meta;
      edges_last <= edges;
    end

  for (genvar i = 0; i < 10; i++) begin : binary
    assign edges[i] = ^(gray_sync >> i);
  end

  // More than three clk_fb edges in one reference cycle can only follow a
  // stopped reference, because clk_fb never runs at twice clk_ref.
  assign delta = edges - edges_last;
  assign gap   = delta > 10'd3;

  // Windows
  // A flag left over from the last window is cleared at the start of the next
  // one, and wide is ignored until the clear has come back through the
  // synchroniser.
  logic [6:0] position;
  logic [9:0] first;
  logic       clearing, wide_seen, vt_out, amp_low, gap_seen, one_seen, zero_seen;

  assign pw_clear = clearing && position < 7'd2;
  assign count_ok = count >= 10'd127 && count <= 10'd129;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      position   <= '0;
      first      <= '0;
      clearing   <= 1'b0;
      wide_seen  <= 1'b0;
      vt_out     <= 1'b0;
      amp_low    <= 1'b0;
      gap_seen   <= 1'b0;
      one_seen   <= 1'b0;
      zero_seen  <= 1'b0;
      window_end <= 1'b0;
      count      <= '0;
      phase_ok   <= 1'b0;
      vt_ok      <= 1'b0;
      amp_good   <= 1'b0;
      gap_free   <= 1'b0;
      bb_ones    <= 1'b0;
      bb_zeros   <= 1'b0;
    end else if (restart || position == 7'd127) begin
      window_end <= !restart;
      if (!restart) begin
        count    <= edges - first;
        phase_ok <= !wide_seen;
        vt_ok    <= !vt_out;
        amp_good <= !amp_low;
        gap_free <= !gap_seen;
        bb_ones  <= one_seen;
        bb_zeros <= zero_seen;
      end
      position  <= '0;
      first     <= edges;
      clearing  <= wide;
      wide_seen <= 1'b0;
      vt_out    <= !vt_inside;
      amp_low   <= !amp_ok;
      gap_seen  <= 1'b0;
      one_seen  <= bb;
      zero_seen <= !bb;
    end else begin
      window_end <= 1'b0;
      position   <= position + 7'd1;
      if (wide && !(clearing && position < 7'd6)) wide_seen <= 1'b1;
      if (!vt_inside) vt_out   <= 1'b1;
      if (!amp_ok)    amp_low  <= 1'b1;
      if (gap)        gap_seen <= 1'b1;
      if (bb)         one_seen <= 1'b1;
      else            zero_seen <= 1'b1;
    end

endmodule
