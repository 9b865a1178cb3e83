// ==============================================================================
//  pfd_model.sv         PFD: tri-state with reset overlap
// ==============================================================================
`timescale 1ps/1fs

module pfd_model (
    input  logic clk_ref,
    input  logic clk_fb,
    output logic up,
    output logic dn,
    output real  phase_error,
    output real  ref_edge);

  import model_params::*;

  logic reset   = 1'b0;
  real  ref_at  = 0.0;
  real  fb_at   = 0.0;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    phase_error = 0.0;
    ref_edge = 0.0;
  end

  always @(posedge clk_ref or posedge reset) up <= reset ? 1'b0 : 1'b1;
  always @(posedge clk_fb  or posedge reset) dn <= reset ? 1'b0 : 1'b1;
  always @(up or dn) reset <= #(pfd_overlap * PS) (up & dn);

  // ----------------------------------------------------------------------------
  //  Phase error per cycle
  // ----------------------------------------------------------------------------
  // clk_fb minus clk_ref in s, taken when the second edge of a pair arrives
  always @(posedge clk_ref) if (!reset) begin
    ref_at = $realtime;
    if (dn) begin
      phase_error = (fb_at - ref_at) * 1.0e-12;
      ref_edge = ref_at * 1.0e-12;
    end
  end

  always @(posedge clk_fb) if (!reset) begin
    fb_at = $realtime;
    if (up) begin
      phase_error = (fb_at - ref_at) * 1.0e-12;
      ref_edge = ref_at * 1.0e-12;
    end
  end

endmodule
