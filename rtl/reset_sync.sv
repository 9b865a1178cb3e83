// ==============================================================================
//  reset_sync.sv        reset asserted at once, released on the clock
// ==============================================================================
`timescale 1ps/1ps

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst
);

  logic hold;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hold <= 1'b1;
      rst  <= 1'b1;
    end else begin
      hold <= 1'b0;
      rst  <= hold;
    end

endmodule
