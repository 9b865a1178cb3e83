// ==============================================================================
//  mmd_model.sv         MMD: 15/16/17 divider with align
// ==============================================================================
`timescale 1ps/1fs

module mmd_model (
    input  logic clk,
    input  logic mod15,
    input  logic mod17,
    input  logic align,
    input  logic clk_ref,
    output logic out);

  import model_params::*;

  // align as it was just before the current time step, because align comes
  // from a flop on clk_ref and must not race the reference edge that clocks it
  logic align_before = 1'b0;
  always @(align) align_before <= #1 align;

  int count   = 0;
  int modulus = 16;
  bit waiting = 1'b0;

  function automatic int chosen();
    return (mod15 === 1'b1) ? 15 : ((mod17 === 1'b1) ? 17 : 16);
  endfunction

  initial out = 1'b0;

  // ----------------------------------------------------------------------------
  //  Align
  // ----------------------------------------------------------------------------
  // Held at the start of the count while align is high. The fresh count
  // starts at the first reference edge after align falls.
  always @(align)
    if (align === 1'b1) begin
      waiting = 1'b1;
      count = 0;
      out <= #(mmd_delay * PS) 1'b0;
    end

  always @(posedge clk_ref)
    if (waiting && align_before !== 1'b1) begin
      waiting = 1'b0;
      count = 0;
      modulus = chosen();
    end

  // ----------------------------------------------------------------------------
  //  Count
  // ----------------------------------------------------------------------------
  // The modulus is taken at the output edge for the following cycle, one
  // cycle of latency as in the TSPC divider. The output stays high for two
  // input periods, as the transistor MMD's.
  always @(posedge clk)
    if (!waiting) begin
      count++;
      if (count >= modulus) begin
        count = 0;
        modulus = chosen();
        out <= #(mmd_delay * PS) 1'b1;
      end else if (count == 2) begin
        out <= #(mmd_delay * PS) 1'b0;
      end
    end

endmodule
