// ==============================================================================
//  bb_flop_model.sv     BB_FLOP: decision point with offset
// ==============================================================================
`timescale 1ps/1fs

module bb_flop_model (
    input  logic data,
    input  logic clock,
    output logic bb);

  import model_params::*;

  // The flop reads 1 (reference first, clk_fb late) when the clock lags the
  // data by more than the pump's zero-charge skew plus bb_offset. Both inputs
  // are delayed by a further 1 ns so that a negative offset needs no look-ahead,
  // which puts bb 1 ns after the clock edge.
  localparam real LATENCY = 1000.0;

  logic data_late  = 1'b0;
  logic clock_late = 1'b0;

  initial bb = 1'b0;

  always @(data)  data_late  <= #((pump_zero_skew() + bb_offset) * PS + LATENCY) (data === 1'b1);
  always @(clock) clock_late <= #(LATENCY) (clock === 1'b1);
  always @(posedge clock_late) bb <= data_late;

endmodule
