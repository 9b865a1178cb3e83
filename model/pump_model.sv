// ==============================================================================
//  pump_model.sv        CP: steering pump with freeze and preset
// ==============================================================================
`timescale 1ps/1fs

module pump_model (
    input  logic up,
    input  logic dn,
    input  logic freeze,
    input  logic preset,
    input  logic ready,
    input  real  vtune,
    output real  current,
    output logic clamp,
    output logic kick);

  import model_params::*;

  // Each source stops 50 mV short of its rail, a rough stand-in for the
  // cascode's compliance outside the tuning window.
  localparam real HEADROOM = 0.05;

  initial begin
    current = 0.0;
    clamp = 1'b0;
    kick = 1'b0;
  end

  // Frozen currents go to the dummy and leave vtune alone
  always @(up or dn or freeze or ready) begin
    if (ready !== 1'b1 || freeze !== 1'b0) current = 0.0;
    else current = ((up === 1'b1 && vtune < vdd - HEADROOM) ? pump_up : 0.0)
                 - ((dn === 1'b1 && vtune > HEADROOM)       ? pump_dn : 0.0);
  end

  always @(freeze or preset or ready)
    clamp = (ready === 1'b1) && (freeze === 1'b1) && (preset === 1'b1);

  // The release step is handed to the filter as a toggle
  always @(negedge freeze) if (ready === 1'b1) kick = !kick;

endmodule
