// ==============================================================================
//  reference_source.sv  testbench 125 MHz reference with settable phase
// ==============================================================================
`timescale 1ps/1fs

module reference_source #(
    parameter real PERIOD = 8000.0)
  (output logic clock);

  // Rising edges fall on origin + k PERIOD (ps). A new origin takes effect at
  // the next half-period boundary of either grid, as a phase step of the
  // source would.
  real origin  = 0.0;
  bit  running = 1'b1;

  function automatic bit level(input real t);
    real cycles;
    cycles = (t - origin) / PERIOD;
    return (cycles - $floor(cycles)) < 0.5;
  endfunction

  // The small bias keeps a boundary that was just reached, rounded to 1 fs,
  // from being found again.
  function automatic real next_boundary(input real t);
    real halves;
    halves = $floor((t - origin) / (0.5 * PERIOD) + 1.0e-6) + 1.0;
    return origin + halves * 0.5 * PERIOD;
  endfunction

  // The first wait follows one delta, so that an origin set by the testbench
  // at time 0 already holds.
  initial begin
    clock = 1'b0;
    #0;
    forever begin
      #(next_boundary($realtime) - $realtime);
      clock = running && level($realtime + 0.01);
    end
  end

endmodule
