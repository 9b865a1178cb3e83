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
  // The product is registered as four partial products, one for each nibble
  // of the residue, and summed with the rounding and the carried error in the
  // error-feedback cycle, because the whole multiplier does not fit one
  // clk_fb period at the slow corner. Adding the kept sixteenths at bit 16 of
  // the product gives the same total as adding them after the shift.
  logic [3:0][15:0] parts;
  logic [28:0]      sum;
  logic [12:0]      total;
  logic [8:0]       whole;
  logic [3:0]       kept;

  always_ff @(posedge clk or posedge rst)
    if (rst)
      parts <= '0;
    else
      for (int n = 0; n < 4; n++) parts[n] <= residue[4*n +: 4] * gain;

  assign sum   = 29'({parts[3], 12'd0}) + 29'({parts[2], 8'd0}) + 29'({parts[1], 4'd0})
                 + 29'(parts[0]) + 29'h8000 + 29'({kept, 16'd0});
  assign total = sum[28:16];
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
