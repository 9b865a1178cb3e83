// ==============================================================================
//  logic_cosim.sv       whole logic with a bench register sequence
// ==============================================================================
`timescale 1ps/1ps

module logic_cosim #(
    parameter int FRACTION     = 0,
    parameter int BAND         = 3,
    parameter int TRIM         = 64,
    parameter int GAIN         = 'h3c6,
    parameter int LMS_STEP     = 6,
    parameter int START        = 2,
    parameter bit MANUAL_BAND  = 1'b0,
    parameter bit LMS_OFF      = 1'b0,
    parameter bit SERVO_OFF    = 1'b0,
    parameter int CONTROL_EDGE = 7
) (
    input  logic [7:0]  din,
    output logic [31:0] dout
);

  localparam logic [2:0] CONTROL_ADDRESS  = 3'd0;
  localparam logic [2:0] FRACTION_ADDRESS = 3'd1;
  localparam logic [2:0] BAND_ADDRESS     = 3'd2;
  localparam logic [2:0] GAIN_ADDRESS     = 3'd3;
  localparam logic [2:0] STEP_ADDRESS     = 3'd4;
  localparam logic [2:0] STATUS_ADDRESS   = 3'd5;

  localparam logic [15:0] CONTROL_WORD = 16'(1 | (START << 1) | (MANUAL_BAND << 3)
                                             | (LMS_OFF << 4) | (SERVO_OFF << 5));

  // d_cosim maps the first node of each bracket to the vector's top bit
  logic clk_fb, clk_ref, bb, rst_n, amp_ok, vt_low, vt_high, wide;

  assign {clk_fb, clk_ref, bb, rst_n, amp_ok, vt_low, vt_high, wide} = din;

  // Register writes
  // The port is driven from a count of clk_ref edges since rst_n rose. A
  // write set up while the count reads k is taken on edge k + 1, and the
  // logic's own reset leaves the port deaf for the first two edges. FRACTION
  // goes first, because the sequencer passes it to the modulator while idle
  // and clk_fb runs short cycles until the DTC code has caught up.
  logic [7:0]  edges;
  logic        reg_write;
  logic [2:0]  reg_address;
  logic [15:0] reg_wdata, reg_rdata;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)              edges <= '0;
    else if (edges != 8'hff) edges <= edges + 8'd1;

  always_comb begin
    reg_write   = 1'b1;
    reg_address = STATUS_ADDRESS;
    reg_wdata   = '0;
    case (edges)
      8'd2:                 begin reg_address = FRACTION_ADDRESS; reg_wdata = 16'(FRACTION);           end
      8'd3:                 begin reg_address = GAIN_ADDRESS;     reg_wdata = 16'(GAIN);               end
      8'd4:                 begin reg_address = BAND_ADDRESS;     reg_wdata = 16'(BAND | (TRIM << 8)); end
      8'd5:                 begin reg_address = STEP_ADDRESS;     reg_wdata = 16'(LMS_STEP);           end
      8'(CONTROL_EDGE - 1): begin reg_address = CONTROL_ADDRESS;  reg_wdata = CONTROL_WORD;            end
      default:              reg_write = 1'b0;
    endcase
  end

  // Logic top
  logic       lock, ref_lost, en_bias, en_vco, gate_en, freeze, preset, pw_clear, align;
  logic       mod15, mod17;
  logic [2:0] band;
  logic [6:0] dtc_code, trim_code;

  synth_logic core (
      .clk_ref(clk_ref), .clk_fb(clk_fb), .rst_n(rst_n), .bb(bb), .amp_ok(amp_ok),
      .vt_low(vt_low), .vt_high(vt_high), .wide(wide), .reg_write(reg_write),
      .reg_address(reg_address), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
      .lock(lock), .ref_lost(ref_lost), .monitor_count(), .en_bias(en_bias),
      .en_vco(en_vco), .band(band), .gate_en(gate_en), .freeze(freeze), .preset(preset),
      .pw_clear(pw_clear), .align(align), .mod15(mod15), .mod17(mod17),
      .dtc_code(dtc_code), .trim_code(trim_code));

  // d_cosim with Icarus hangs at the first step on a vector wider than 32
  // bits, so align, which no analog block takes, is left out. The LMS enable
  // and the state are read from inside the top, because no port carries them
  // and STATUS shows the state only while the register port is idle.
  assign dout = {mod15, mod17, dtc_code, trim_code, ref_lost,
                 en_bias, en_vco, band, gate_en, freeze, preset, pw_clear, lock,
                 core.lms_en, core.state};

endmodule
