// ==============================================================================
//  dtc_coder.sv         DTC code with first-order error feedback
// ==============================================================================
`timescale 1ps/1ps

module dtc_coder (
    input  logic        clk,
    input  logic        rst,
    input  logic [15:0] residue,
    input  logic [11:0] gain,
    output logic [6:0]  code
);

  // Product rounded to 1/16 code
  // The product is registered as two partial products, one for each byte of
  // the residue, and summed in the error-feedback cycle, because the whole
  // multiplier does not fit one clk_fb period at the slow corner.
  logic [19:0] low_part, high_part;
  logic [27:0] product;
  logic [11:0] sixteenths;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      low_part  <= '0;
      high_part <= '0;
    end else begin
      low_part  <= residue[7:0] * gain;
      high_part <= residue[15:8] * gain;
    end

  assign product    = {high_part, 8'd0} + 28'(low_part) + 28'h8000;
  assign sixteenths = product[27:16];

  // Error feedback
  // The kept sixteenths start at 8 so that the first code is rounded, not
  // truncated. Every later code is rounded through the carried error.
  logic [12:0] total;
  logic [8:0]  whole;
  logic [3:0]  kept;

  assign total = {1'b0, sixteenths} + {9'd0, kept};
  assign whole = total[12:4];

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      kept <= 4'd8;
      code <= 7'd1;
    end else begin
      kept <= total[3:0];
      code <= (whole >= 9'd126) ? 7'd127 : 7'(whole + 9'd1);
    end

endmodule
