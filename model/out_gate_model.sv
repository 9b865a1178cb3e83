// ==============================================================================
//  out_gate_model.sv    OUT_GATE: one lane, enable through two flops
// ==============================================================================
`timescale 1ps/1fs

module out_gate_model (
    input  logic phase,
    input  logic enable,
    output logic lane,
    output logic open);

  logic first  = 1'b0;
  logic second = 1'b0;

  // Both flops take the falling edge of the lane's own phase, so the gate
  // moves only while the phase is low.
  always @(negedge phase) begin
    first  <= (enable === 1'b1);
    second <= first;
  end

  assign lane = phase & second;
  assign open = second;

endmodule
