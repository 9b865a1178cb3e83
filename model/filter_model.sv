// ==============================================================================
//  filter_model.sv      LF: C2 beside R in series with C1
// ==============================================================================
`timescale 1ps/1fs

module filter_model (
    input  real  current,
    input  logic clamp,
    input  logic kick,
    input  logic sample_vco,
    input  logic sample_ref,
    output real  vtune,
    output real  settled);

  import model_params::*;

  // State at time_base (ps): C1 and C2 voltages, the current and the clamp
  real time_base = 0.0;
  real v1 = 0.0;
  real v2 = 0.0;
  real flowing = 0.0;
  bit  pulled = 1'b0;
  bit  kicked = 1'b0;

  initial begin
    vtune = 0.0;
    settled = 0.0;
  end

  // ----------------------------------------------------------------------------
  //  Exact solution for a constant current
  // ----------------------------------------------------------------------------
  // The charge on both capacitors grows as I t, and the voltage across R
  // settles to I R C1 / Ctot with tau = R C1 C2 / Ctot. The preset pulls both
  // plates to vdd/2 with its own time constant.
  real total, tau, final_across;

  // Network constants are set once, and the R end point at each new current,
  // because advance runs at every VCO edge and each real read costs vvp time.
  initial begin
    load();
    total = lf_c1 + lf_c2;
    tau = lf_r * lf_c1 * lf_c2 / total;
    final_across = 0.0;
  end

  // Static: advance never waits, so its calls cannot overlap
  real span, charge, across, decay, target;

  task advance(input real now);
    span = (now - time_base) * 1.0e-12;
    if (span > 0.0) begin
      if (pulled) begin
        target = 0.5 * vdd;
        decay = $exp(-span / preset_tau);
        v1 = target + (v1 - target) * decay;
        v2 = target + (v2 - target) * decay;
      end else begin
        charge = lf_c1 * v1 + lf_c2 * v2 + flowing * span;
        across = final_across + (v2 - v1 - final_across) * $exp(-span / tau);
        v2 = (charge + lf_c1 * across) / total;
        v1 = (charge - lf_c2 * across) / total;
      end
    end
    time_base = now;
    vtune = v2;
    settled = (lf_c1 * v1 + lf_c2 * v2) / total;
  endtask

  // Scenario hook: both plates to one voltage
  task automatic set_state(input real volts);
    advance($realtime);
    v1 = volts;
    v2 = volts;
    vtune = v2;
    settled = volts;
  endtask

  // ----------------------------------------------------------------------------
  //  Events
  // ----------------------------------------------------------------------------
  always @(current or clamp or kick) begin
    advance($realtime);
    flowing = current;
    final_across = flowing * lf_r * lf_c1 / total;
    pulled = (clamp === 1'b1);
    if (kick !== kicked) begin
      kicked = kick;
      v2 = v2 + release_step;
      vtune = v2;
    end
  end

  always @(sample_vco or posedge sample_ref) advance($realtime);

endmodule
