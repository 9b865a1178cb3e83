// ==============================================================================
//  fb_counter.sv        Gray count of clk_fb edges for the monitor
// ==============================================================================
`timescale 1ps/1ps

module fb_counter (
    input  logic       clk_fb,
    input  logic       rst_n,
    output logic [9:0] gray
);

  logic       rst;
  logic [9:0] count, next;

  reset_sync reset_fb (.clk(clk_fb), .rst_n(rst_n), .rst(rst));

  assign next = count + 10'd1;

  // The Gray value is a register of its own, so exactly one bit changes at
  // each edge as clk_ref samples it.
  always_ff @(posedge clk_fb or posedge rst)
    if (rst) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end

endmodule
