// ==============================================================================
//  frac_modulator.sv    first-order modulator for the 15/16/17 MMD
// ==============================================================================
`timescale 1ps/1ps

module frac_modulator #(
    parameter int MMD_LATENCY = 0
) (
    input  logic               clk,
    input  logic               rst,
    input  logic signed [15:0] fraction,
    output logic               mod15,
    output logic               mod17,
    output logic        [15:0] residue
);

  // Which accumulator value gives an edge's phase lead
  // After k additions the MMD output edge k leads its ideal time N k by acc_k / 65536
  // input periods. On clk_fb edge k the logic loads the modulus of the cycle that
  // ends at MMD edge k + 1 and the code that delays that same edge. With an MMD
  // that takes its modulus in the current cycle (MMD_LATENCY = 0) the phase lead of
  // the edge being delayed is therefore the accumulator after this cycle's addition.
  // An MMD that uses the modulus one cycle later (MMD_LATENCY = 1) moves the edge
  // by the previous addition, and that phase lead is the accumulator before it.
  //
  // The accumulator runs two additions ahead of the modulus, so the phase lead is read
  // from a register and the DTC code takes two cycles (product, then error
  // feedback) without a 16-bit adder in front of the multiplier. The carries wait
  // in a two-stage line, and a one-cycle MMD simply takes them one stage earlier.
  logic [15:0] acc;
  logic [16:0] sum;
  logic [1:0]  carry;
  logic        longer;

  // The fraction's own 16 bits read as unsigned are F for F >= 0 and 65536 + F
  // for F < 0, so one adder serves both ranges and only the base modulus moves.
  assign sum     = {1'b0, acc} + {1'b0, fraction};
  assign longer  = (MMD_LATENCY == 0) ? carry[1] : carry[0];
  assign residue = acc;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      acc   <= '0;
      carry <= '0;
      mod15 <= 1'b0;
      mod17 <= 1'b0;
    end else begin
      acc   <= sum[15:0];
      carry <= {carry[0], sum[16]};
      mod17 <= !fraction[15] &&  longer;
      mod15 <=  fraction[15] && !longer;
    end

endmodule
