// ==============================================================================
//  loop_cosim.sv        clk_fb domain with one port vector each way
// ==============================================================================
`timescale 1ps/1ps

module loop_cosim #(
    parameter int FRACTION     = 0,
    parameter int GAIN_PRESET  = 1600,
    parameter int TRIM_PRESET  = 64,
    parameter bit LMS_ENABLE   = 1'b0,
    parameter bit SERVO_ENABLE = 1'b0,
    parameter int LMS_STEP     = 8,
    parameter bit ARMED        = 1'b1
) (
    input  logic [3:0]  din,
    output logic [16:0] dout
);

  // d_cosim maps the first node of each bracket to the vector's top bit
  logic       mod15, mod17, ref_lost;
  logic [6:0] dtc_code, trim_code;

  fb_domain core (
      .clk_fb(din[3]), .clk_ref(din[2]), .bb(din[1]), .rst_n(din[0]),
      .fraction(16'(FRACTION)), .gain_preset(12'(GAIN_PRESET)),
      .lms_step(4'(LMS_STEP)), .trim_preset(7'(TRIM_PRESET)),
      .lms_en(LMS_ENABLE), .servo_en(SERVO_ENABLE), .preset_load(1'b0),
      .armed(ARMED), .lost_clear(1'b0),
      .mod15(mod15), .mod17(mod17), .dtc_code(dtc_code), .trim_code(trim_code),
      .dtc_gain(), .ref_lost(ref_lost));

  assign dout = {mod15, mod17, dtc_code, trim_code, ref_lost};

endmodule
