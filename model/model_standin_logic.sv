// ==============================================================================
//  model_standin_logic.sv  fixed-sequence stand-in for synth_logic, model only
// ==============================================================================
`timescale 1ps/1ps

// Compiled only with +define+MODEL_STANDIN_LOGIC. It has no band search, no
// lock monitor and no HOLD exit, and it is never the IP's logic.
module model_standin_logic (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        bb,
    input  logic        amp_ok,
    input  logic        vt_low,
    input  logic        vt_high,
    input  logic        wide,
    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        lock,
    output logic        ref_lost,
    output logic [9:0]  monitor_count,
    output logic        en_bias,
    output logic        en_vco,
    output logic [2:0]  band,
    output logic        gate_en,
    output logic        freeze,
    output logic        preset,
    output logic        pw_clear,
    output logic        align,
    output logic        mod15,
    output logic        mod17,
    output logic [6:0]  dtc_code,
    output logic [6:0]  trim_code);

  // ----------------------------------------------------------------------------
  //  Registers
  // ----------------------------------------------------------------------------
  logic [15:0] control, fraction, band_reg, gain_reg, step_reg;
  logic [3:0]  state;
  logic [11:0] dtc_gain;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      control  <= 16'h0000;
      fraction <= 16'h0000;
      band_reg <= 16'h4003;
      gain_reg <= 16'h03C6;
      step_reg <= 16'h0006;
    end else if (reg_write)
      case (reg_address)
        3'd0: control  <= reg_wdata;
        3'd1: fraction <= reg_wdata;
        3'd2: band_reg <= reg_wdata;
        3'd3: gain_reg <= reg_wdata;
        3'd4: step_reg <= reg_wdata;
        default: ;
      endcase

  always_comb
    case (reg_address)
      3'd0:    reg_rdata = control;
      3'd1:    reg_rdata = fraction;
      3'd2:    reg_rdata = band_reg;
      3'd3:    reg_rdata = gain_reg;
      3'd4:    reg_rdata = step_reg;
      3'd5:    reg_rdata = {8'd0, lock, 3'd0, state};
      default: reg_rdata = 16'h0000;
    endcase

  // ----------------------------------------------------------------------------
  //  Fixed sequence
  // ----------------------------------------------------------------------------
  localparam logic [3:0] IDLE = 0, BIAS = 1, AMP_CHECK = 2, ACQUIRE = 4,
                         CALIBRATE = 5, LOCKED = 6, HOLD = 7;

  logic [11:0] cycles;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state  <= IDLE;
      cycles <= '0;
    end else begin
      cycles <= cycles + 12'd1;
      case (state)
        IDLE:      if (control[0]) begin state <= BIAS; cycles <= '0; end
        BIAS:      if (cycles == 12'd255) begin state <= AMP_CHECK; cycles <= '0; end
        AMP_CHECK: if (!amp_ok) cycles <= '0;
                   else if (cycles == 12'd63) begin state <= ACQUIRE; cycles <= '0; end
        ACQUIRE:   if (cycles == 12'd511) begin state <= CALIBRATE; cycles <= '0; end
        CALIBRATE: if (cycles == 12'd1023) begin state <= LOCKED; cycles <= '0; end
        LOCKED:    if (ref_lost || wide) state <= HOLD;
        default:   ;
      endcase
    end

  assign en_bias  = state != IDLE;
  assign en_vco   = state >= AMP_CHECK;
  assign band     = band_reg[2:0];
  assign preset   = state == AMP_CHECK;
  assign align    = state == AMP_CHECK || (state == ACQUIRE && cycles < 12'd2);
  assign pw_clear = state == ACQUIRE || state == CALIBRATE;
  assign freeze   = !(state == ACQUIRE || state == CALIBRATE || state == LOCKED)
                    || (state == ACQUIRE && cycles < 12'd4) || ref_lost
                    || (state == LOCKED && wide);
  assign gate_en  = state == LOCKED && !ref_lost && !wide;
  assign lock     = state == LOCKED && amp_ok && !ref_lost;
  assign monitor_count = '0;

  // ----------------------------------------------------------------------------
  //  clk_fb domain
  // ----------------------------------------------------------------------------
  fb_domain core (
      .clk_fb(clk_fb), .clk_ref(clk_ref), .rst_n(rst_n), .bb(bb),
      .fraction(fraction), .gain_preset(gain_reg[11:0]), .lms_step(step_reg[3:0]),
      .trim_preset(band_reg[14:8]), .lms_en(state >= CALIBRATE), .servo_en(state >= ACQUIRE),
      .preset_load(1'b0), .armed(state == LOCKED), .lost_clear(1'b0),
      .mod15(mod15), .mod17(mod17), .dtc_code(dtc_code), .trim_code(trim_code),
      .dtc_gain(dtc_gain), .loading(), .lopsided(), .ref_lost(ref_lost));

endmodule
