// ==============================================================================
//  sequencer.sv         start-up sequencer from BIAS to FAULT
// ==============================================================================
`timescale 1ps/1ps

module sequencer #(
    parameter int BIAS_CYCLES     = 256,
    parameter int AMP_CYCLES      = 64,
    parameter int AMP_TIMEOUT     = 512,
    parameter int PRESET_CYCLES   = 32,
    parameter int SETTLE_CYCLES   = 256,
    parameter int RAIL_CYCLES     = 512,
    parameter int ACQUIRE_TIMEOUT = 2048,
    parameter int BAND_STEPS      = 3,
    parameter int SEARCH_WINDOWS  = 16,
    parameter int CAL_WINDOWS     = 16,
    parameter int RETURN_CYCLES   = 128,
    parameter int CLEAR_TIMEOUT   = 64
) (
    input  logic               clk,
    input  logic               rst,

    // Registers
    input  logic               start_request,
    input  logic               stop_request,
    input  logic        [1:0]  start,
    input  logic               manual_band,
    input  logic               lms_off,
    input  logic               servo_off,
    input  logic signed [15:0] fraction_written,
    input  logic        [2:0]  band_written,
    input  logic        [6:0]  trim_written,
    input  logic        [11:0] gain_written,

    // Synchronised analog flags
    input  logic               amp_ok,
    input  logic               vt_low,
    input  logic               vt_high,
    input  logic               wide,
    input  logic               ref_lost,

    // Lock monitor
    input  logic               window_end,
    input  logic        [9:0]  count,
    input  logic               count_ok,
    input  logic               phase_ok,
    input  logic               vt_ok,
    input  logic               amp_good,
    input  logic               gap_free,
    input  logic               bb_ones,
    input  logic               bb_zeros,
    input  logic               gap,
    output logic               window_restart,

    // State and controls
    output logic        [3:0]  state,
    output logic        [2:0]  cause,
    output logic        [2:0]  band,
    output logic               en_bias,
    output logic               en_vco,
    output logic               freeze,
    output logic               preset,
    output logic               align,
    output logic               pw_clear,
    output logic               gate,
    output logic               locked,
    output logic               lock_state,
    output logic               lms_en,
    output logic               servo_en,
    output logic               preset_load,
    output logic               armed,
    output logic               lost_clear,
    output logic               integer_n,
    output logic signed [15:0] fraction,
    output logic        [11:0] gain_preset,
    output logic        [6:0]  trim_preset
);

  localparam logic [3:0] IDLE        = 4'd0;
  localparam logic [3:0] BIAS        = 4'd1;
  localparam logic [3:0] AMP_CHECK   = 4'd2;
  localparam logic [3:0] BAND_SEARCH = 4'd3;
  localparam logic [3:0] ACQUIRE     = 4'd4;
  localparam logic [3:0] CALIBRATE   = 4'd5;
  localparam logic [3:0] LOCKED      = 4'd6;
  localparam logic [3:0] HOLD        = 4'd7;
  localparam logic [3:0] FAULT       = 4'd8;

  localparam logic [2:0] CAUSE_AMP     = 3'd1;
  localparam logic [2:0] CAUSE_RANGE   = 3'd2;
  localparam logic [2:0] CAUSE_EDGE    = 3'd3;
  localparam logic [2:0] CAUSE_ACQUIRE = 3'd4;
  localparam logic [2:0] CAUSE_CAL     = 3'd5;
  localparam logic [2:0] CAUSE_CLEAR   = 3'd6;
  localparam logic [2:0] CAUSE_SEARCH  = 3'd7;

  // Target of the band search
  // One window counts 128 + F / 8192 clk_fb edges at N = 16 + F / 65536, so
  // the comparison is made in units of 1/8192 count. A band is out of reach
  // when it misses by more than two counts, the 62 MHz that vtune moves the
  // VCO from mid window to either edge of VT_WIN.
  localparam int REACH = 2 * 8192;

  logic signed [24:0] miss, fast_miss;
  logic               too_fast;

  assign miss     = $signed({2'b00, count, 13'd0}) - 25'sd1048576 - 25'(fraction);
  assign too_fast = miss > 0;

  // State registers
  logic        phase;
  logic [11:0] timer;
  logic [9:0]  out_window, in_window;
  logic [6:0]  amp_run;
  logic [4:0]  windows;
  logic [1:0]  good, trial, steps;
  logic        fresh, holdover, was_armed, ones_before, zeros_before, amp_seen;
  logic [2:0]  band_state;

  logic        vt_inside;
  assign vt_inside = !vt_low && !vt_high;

  function automatic logic [3:0] start_state(input logic [1:0] code);
    return code == 2'd1 ? ACQUIRE : code == 2'd2 ? CALIBRATE : BIAS;
  endfunction

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      state          <= IDLE;
      cause          <= 3'd0;
      phase          <= 1'b0;
      timer          <= '0;
      out_window     <= '0;
      in_window      <= '0;
      amp_run        <= '0;
      windows        <= '0;
      good           <= '0;
      trial          <= '0;
      steps          <= '0;
      band_state     <= 3'd3;
      fast_miss      <= '0;
      fresh          <= 1'b0;
      holdover       <= 1'b0;
      was_armed      <= 1'b0;
      ones_before    <= 1'b0;
      zeros_before   <= 1'b0;
      amp_seen       <= 1'b0;
      window_restart <= 1'b0;
      fraction       <= '0;
      gain_preset    <= 12'h3c6;
      trim_preset    <= 7'd64;
    end else begin
      window_restart <= 1'b0;
      timer          <= timer + 12'd1;
      if (amp_ok) amp_seen <= 1'b1;

      if (stop_request) begin
        state <= IDLE;
        phase <= 1'b0;
      end else
        case (state)

          // Idle
          IDLE: begin
            fraction    <= fraction_written;
            gain_preset <= gain_written;
            trim_preset <= trim_written;
            band_state  <= band_written;
            was_armed   <= 1'b0;
            if (start_request) begin
              cause <= 3'd0;
              steps <= '0;
              enter(start_state(start));
            end
          end

          // Bias start
          BIAS:
            if (timer == 12'(BIAS_CYCLES - 1)) enter(AMP_CHECK);

          // Amplitude
          AMP_CHECK: begin
            amp_run <= amp_ok ? amp_run + 7'd1 : 7'd0;
            if (amp_ok && amp_run == 7'(AMP_CYCLES - 1))
              enter(manual_band ? ACQUIRE : BAND_SEARCH);
            else if (timer == 12'(AMP_TIMEOUT - 1))
              fail(CAUSE_AMP);
          end

          // Successive approximation of the band, then one final count
          // The search ends on the highest band that is not too fast, and the
          // band above it was always a trial. The final count therefore
          // chooses whichever of the two lies nearer the target, so that a
          // count caught one edge high does not leave vtune to rail.
          BAND_SEARCH:
            if (window_end && !window_restart) begin
              windows        <= windows + 5'd1;
              window_restart <= 1'b1;
              if (!gap_free) begin
                if (windows >= 5'(SEARCH_WINDOWS - 1)) fail(CAUSE_SEARCH);
              end else if (trial != 2'd3) begin
                if (too_fast) band_state[2 - trial] <= 1'b0;
                if (trial != 2'd2) band_state[1 - trial] <= 1'b1;
                if (too_fast && miss < fast_miss) fast_miss <= miss;
                trial <= trial + 2'd1;
              end else if ((band_state == 3'd7 && miss < -REACH)
                           || (band_state == 3'd0 && miss > REACH))
                fail(CAUSE_RANGE);
              else begin
                if (band_state != 3'd7 && -miss > fast_miss) band_state <= band_state + 3'd1;
                enter(ACQUIRE);
              end
            end

          // Preset, alignment and settling
          ACQUIRE:
            if (!phase) begin
              if (timer >= 12'(PRESET_CYCLES - 1) && !ref_lost) begin
                phase     <= 1'b1;
                timer     <= '0;
                fresh     <= 1'b0;
                was_armed <= 1'b1;
              end else if (timer == 12'(ACQUIRE_TIMEOUT - 1))
                fail(CAUSE_CLEAR);
            end else if (ref_lost)
              enter(HOLD);
            else if (!amp_ok)
              lose_amplitude();
            else if (!vt_inside) begin
              in_window  <= '0;
              out_window <= out_window + 10'd1;
              if (out_window == 10'(RAIL_CYCLES - 1)) begin
                if (vt_high ? band_state == 3'd7 : band_state == 3'd0)
                  fail(CAUSE_EDGE);
                else if (steps == 2'(BAND_STEPS))
                  fail(CAUSE_ACQUIRE);
                else begin
                  band_state <= vt_high ? band_state + 3'd1 : band_state - 3'd1;
                  steps      <= steps + 2'd1;
                  enter(ACQUIRE);
                end
              end else if (timer == 12'(ACQUIRE_TIMEOUT - 1))
                fail(CAUSE_ACQUIRE);
            end else begin
              out_window <= '0;
              in_window  <= in_window + 10'd1;
              if (in_window == 10'(SETTLE_CYCLES - 1))
                enter(CALIBRATE);
              else if (timer == 12'(ACQUIRE_TIMEOUT - 1))
                fail(CAUSE_ACQUIRE);
            end

          // Gain and offset trims
          // Two good windows in a row, over which the flag must take both values.
          // The pair is needed because the servo, once balanced, holds each
          // value for up to 128 clk_fb cycles.
          CALIBRATE: begin
            was_armed <= 1'b1;
            if (ref_lost)
              enter(HOLD);
            else if (!amp_ok)
              lose_amplitude();
            else if (window_end && !window_restart) begin
              windows      <= windows + 5'd1;
              ones_before  <= bb_ones;
              zeros_before <= bb_zeros;
              if (count_ok && phase_ok && vt_ok && amp_good && gap_free
                  && (good == 2'd0
                      || ((ones_before || bb_ones) && (zeros_before || bb_zeros)))) begin
                good <= good + 2'd1;
                if (good == 2'd1) enter(LOCKED);
              end else begin
                good <= '0;
                if (windows >= 5'(CAL_WINDOWS - 1)) fail(CAUSE_CAL);
              end
            end
          end

          // Lock is checked once more before the gate opens
          LOCKED:
            if (ref_lost || wide)
              enter(HOLD);
            else if (!amp_ok)
              enter(AMP_CHECK);
            else if (!vt_inside || (window_end && !count_ok))
              enter(ACQUIRE);
            else
              phase <= 1'b1;

          // Reference back for RETURN_CYCLES, then the ref_lost handshake
          HOLD:
            if (!phase) begin
              if (gap) timer <= '0;
              else if (timer == 12'(RETURN_CYCLES - 1)) begin
                phase <= 1'b1;
                timer <= '0;
              end
            end else if (timer >= 12'd3 && !ref_lost && !wide)
              enter(ACQUIRE);
            else if (timer == 12'(CLEAR_TIMEOUT - 1))
              fail(CAUSE_CLEAR);

          // A CONTROL write leaves through the same handshake
          FAULT:
            if (!phase) begin
              if (start_request) begin
                phase       <= 1'b1;
                timer       <= '0;
                steps       <= '0;
                fraction    <= fraction_written;
                gain_preset <= gain_written;
                trim_preset <= trim_written;
                band_state  <= band_written;
              end
            end else if (timer >= 12'd3 && !ref_lost) begin
              cause <= 3'd0;
              enter(start_state(start));
            end else if (timer == 12'(CLEAR_TIMEOUT - 1)) begin
              if (start == 2'd0) begin
                cause <= 3'd0;
                enter(BIAS);
              end else
                fail(CAUSE_CLEAR);
            end

          default: enter(FAULT);
        endcase
    end

  // Entry into a state
  // ACQUIRE after HOLD aligns the PFD but keeps the held vtune, because the
  // pump must not move the filter's charge between the loss and the release.
  task automatic enter(input logic [3:0] target);
    state          <= target;
    phase          <= 1'b0;
    timer          <= '0;
    out_window     <= '0;
    in_window      <= '0;
    amp_run        <= '0;
    windows        <= '0;
    good           <= '0;
    amp_seen       <= 1'b0;
    window_restart <= 1'b1;
    case (target)
      BIAS:        was_armed <= 1'b0;
      AMP_CHECK: begin
        was_armed <= 1'b0;
        if (!manual_band) band_state <= 3'd3;
      end
      BAND_SEARCH: begin
        band_state <= 3'b100;
        trial      <= 2'd0;
        fast_miss  <= 25'sh0ffffff;
      end
      ACQUIRE: begin
        was_armed <= 1'b0;
        fresh     <= state == IDLE || state == AMP_CHECK || state == BAND_SEARCH || state == FAULT;
        holdover  <= state == HOLD;
      end
      default: ;
    endcase
  endtask

  // A start at ACQUIRE or CALIBRATE turns the oscillator on with the state, so
  // amp_ok is first awaited there. Once seen, its loss goes back to AMP_CHECK.
  task automatic lose_amplitude;
    if (amp_seen)
      enter(AMP_CHECK);
    else if (timer >= 12'(AMP_TIMEOUT - 1))
      fail(CAUSE_AMP);
  endtask

  task automatic fail(input logic [2:0] reason);
    state <= FAULT;
    phase <= 1'b0;
    cause <= reason;
  endtask

  // Outputs
  // Every control leaves through a flop, so a state change never glitches an
  // analog enable. The controls that move the oscillator (band, preset,
  // align and the enables) leave one cycle after the gate, so that the gate
  // has closed before the frequency can move.
  logic idle, early, acquire_preset, running, hold_clear, fault_clear;
  logic preset_gate, align_gate;

  assign idle           = state == IDLE;
  assign early          = state == BIAS || state == AMP_CHECK || state == BAND_SEARCH;
  assign acquire_preset = state == ACQUIRE && !phase;
  assign running        = (state == ACQUIRE && phase) || state == CALIBRATE || state == LOCKED;
  assign hold_clear     = state == HOLD && phase;
  assign fault_clear    = state == FAULT && phase;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      freeze      <= 1'b1;
      preset_gate <= 1'b0;
      align_gate  <= 1'b0;
      preset      <= 1'b0;
      align       <= 1'b0;
      pw_clear    <= 1'b1;
      gate        <= 1'b0;
      locked      <= 1'b0;
      lock_state  <= 1'b0;
      lms_en      <= 1'b0;
      servo_en    <= 1'b0;
      preset_load <= 1'b1;
      armed       <= 1'b0;
      lost_clear  <= 1'b1;
      integer_n   <= 1'b0;
    end else begin
      freeze      <= !running;
      preset_gate <= state == AMP_CHECK || state == BAND_SEARCH || (acquire_preset && !holdover);
      align_gate  <= acquire_preset;
      preset      <= preset_gate;
      align       <= align_gate;
      pw_clear    <= idle || early || acquire_preset || hold_clear || fault_clear;
      gate        <= state == LOCKED && phase && !wide && vt_inside && amp_ok && !ref_lost;
      locked      <= state == LOCKED && phase;
      lock_state  <= state == LOCKED;
      lms_en      <= (state == CALIBRATE || state == LOCKED) && !lms_off;
      servo_en    <= running && !servo_off;
      preset_load <= idle || early || (acquire_preset && fresh) || fault_clear;
      armed       <= running || ((state == HOLD || state == FAULT) && was_armed);
      lost_clear  <= idle || early || acquire_preset || hold_clear || fault_clear;
      integer_n   <= early;
    end

  // Oscillator, bias and band
  // These flops take the reset synchronously and hold their values for the
  // first cycle of it, because the gate, which closes at once, must be shut
  // before the oscillator stops or moves. They are therefore unknown until
  // clk_ref runs, while the gate and the pump stay safe without a clock.
  logic       vco_on, bias_on, vco_late, bias_late;
  logic [2:0] band_late;

  assign vco_on  = (!idle && state != BIAS) || gate;
  assign bias_on = !idle || gate;

  always_ff @(posedge clk) begin
    vco_late  <= !rst && vco_on;
    bias_late <= !rst && bias_on;
    band_late <= band_state;
    en_vco    <= rst ? vco_late  : vco_on;
    en_bias   <= rst ? bias_late : bias_on;
    band      <= band_late;
  end

endmodule
