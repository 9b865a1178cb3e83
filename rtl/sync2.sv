// ==============================================================================
//  sync2.sv             two-flop synchroniser
// ==============================================================================
`timescale 1ps/1ps

module sync2 (
    input  logic clk,
    input  logic rst,
    input  logic d,
    output logic q
);

  logic meta;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      meta <= 1'b0;
      q    <= 1'b0;
    end else begin
      meta <= d;
      q    <= meta;
    end

endmodule
