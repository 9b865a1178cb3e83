// ==============================================================================
//  reg_block.sv         register port, value checks and readback
// ==============================================================================
`timescale 1ps/1ps

module reg_block (
    input  logic               clk,
    input  logic               rst,
    input  logic               reg_write,
    input  logic        [2:0]  reg_address,
    input  logic        [15:0] reg_wdata,
    output logic        [15:0] reg_rdata,
    input  logic        [15:0] status,
    input  logic        [15:0] monitor,
    output logic               enable,
    output logic        [1:0]  start,
    output logic               manual_band,
    output logic               lms_off,
    output logic               servo_off,
    output logic signed [15:0] fraction,
    output logic        [2:0]  band,
    output logic        [6:0]  trim,
    output logic        [11:0] gain,
    output logic        [3:0]  lms_step,
    output logic               start_request,
    output logic               stop_request,
    output logic               refused,
    output logic        [1:0]  refusal
);

  localparam logic [2:0] CONTROL  = 3'd0;
  localparam logic [2:0] FRACTION = 3'd1;
  localparam logic [2:0] BAND     = 3'd2;
  localparam logic [2:0] DTC_GAIN = 3'd3;
  localparam logic [2:0] LMS_STEP = 3'd4;
  localparam logic [2:0] STATUS   = 3'd5;
  localparam logic [2:0] MONITOR  = 3'd6;

  localparam int FRACTION_LIMIT = 26214;
  localparam int GAIN_LOW       = 16'h0010;
  localparam int GAIN_HIGH      = 16'h07d0;

  // Value checks
  logic       fraction_bad, gain_bad, address_bad, bad;
  logic [1:0] reason;

  assign fraction_bad = $signed(reg_wdata) > FRACTION_LIMIT
                        || $signed(reg_wdata) < -FRACTION_LIMIT;
  assign gain_bad     = reg_wdata < GAIN_LOW || reg_wdata > GAIN_HIGH;
  assign address_bad  = reg_address > LMS_STEP
                        || (reg_address == CONTROL && reg_wdata[2:1] == 2'd3);

  always_comb begin
    reason = 2'd0;
    if (address_bad)                                reason = 2'd3;
    else if (reg_address == FRACTION && fraction_bad) reason = 2'd1;
    else if (reg_address == DTC_GAIN && gain_bad)     reason = 2'd2;
  end

  assign bad = reason != 2'd0;

  // Registers
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      enable        <= 1'b0;
      start         <= 2'd0;
      manual_band   <= 1'b0;
      lms_off       <= 1'b0;
      servo_off     <= 1'b0;
      fraction      <= '0;
      band          <= 3'd3;
      trim          <= 7'd64;
      gain          <= 12'h3c6;
      lms_step      <= 4'd6;
      start_request <= 1'b0;
      stop_request  <= 1'b0;
      refused       <= 1'b0;
      refusal       <= 2'd0;
    end else begin
      start_request <= 1'b0;
      stop_request  <= 1'b0;
      if (reg_write && bad) begin
        refused <= 1'b1;
        refusal <= reason;
      end else if (reg_write)
        case (reg_address)
          CONTROL: begin
            enable        <= reg_wdata[0];
            start         <= reg_wdata[2:1];
            manual_band   <= reg_wdata[3];
            lms_off       <= reg_wdata[4];
            servo_off     <= reg_wdata[5];
            start_request <= reg_wdata[0];
            stop_request  <= !reg_wdata[0];
            refused       <= 1'b0;
            refusal       <= 2'd0;
          end
          FRACTION: fraction <= reg_wdata;
          BAND: begin
            band <= reg_wdata[2:0];
            trim <= reg_wdata[14:8];
          end
          DTC_GAIN: gain     <= reg_wdata[11:0];
          LMS_STEP: lms_step <= reg_wdata[3:0];
          default: ;
        endcase
    end

  // Readback
  always_comb
    case (reg_address)
      CONTROL:  reg_rdata = {10'd0, servo_off, lms_off, manual_band, start, enable};
      FRACTION: reg_rdata = fraction;
      BAND:     reg_rdata = {1'b0, trim, 5'd0, band};
      DTC_GAIN: reg_rdata = {4'd0, gain};
      LMS_STEP: reg_rdata = {12'd0, lms_step};
      STATUS:   reg_rdata = status;
      MONITOR:  reg_rdata = monitor;
      default:  reg_rdata = '0;
    endcase

endmodule
