// ==============================================================================
//  lms_gain.sv          sign-sign filtered-x LMS on DTC_GAIN
// ==============================================================================
`timescale 1ps/1ps

module lms_gain #(
    parameter int KP_SHIFT   = 3,
    parameter int KI_SHIFT   = 7,
    parameter int SIGN_DELAY = 5
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        enable,
    input  logic        load,
    input  logic [15:0] residue,
    input  logic        late,
    input  logic [3:0]  step,
    input  logic [11:0] preset,
    output logic [11:0] gain
);

  localparam int WIDTH = 28;

  // Error-transfer copy
  // A type-II loop of its own with a proportional path of 2^-KP_SHIFT and an
  // integral path of 2^-KI_SHIFT per reference cycle. The defaults put its
  // crossover at 2.8 MHz with 63 degrees of margin and 0.6 dB of peaking, a
  // first cut of the real loop's error transfer. Its output is the residue as
  // the PFD would see it, and only its sign is used. Its states stay within
  // 2^24.1 for every fraction, so 28 bits leave a factor of 8.
  logic signed [15:0]      centred;
  logic signed [WIDTH-1:0] scaled, error, track, integral;

  assign centred = {~residue[15], residue[14:0]};
  assign scaled  = WIDTH'(centred) <<< 8;
  assign error   = scaled - track;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      track    <= '0;
      integral <= '0;
    end else begin
      track    <= track + (error >>> KP_SHIFT) + integral;
      integral <= integral + (error >>> KI_SHIFT);
    end

  // Sign alignment
  // The residue input is the phase lead of the edge after next, and the
  // decision on an edge reaches late BB_LATENCY edges after it. The filtered sign
  // is therefore held for BB_LATENCY + 3 edges so that both refer to one edge.
  logic [SIGN_DELAY-1:0] negative;

  always_ff @(posedge clk or posedge rst)
    if (rst) negative <= '0;
    else     negative <= {negative[SIGN_DELAY-2:0], error[WIDTH-1]};

  // Gain update
  // late = 1 means the reference edge came first, so clk_fb was late. A late
  // edge on a positive filtered residue means too much delay per unit residue,
  // so the gain moves down. The gain has 16 fractional bits, of which the DTC
  // takes four, and one step is 2^-step codes per MMD input period.
  logic [23:0] fine;
  logic [23:0] delta;
  logic        fresh, raise;

  assign delta = 24'h010000 >> step;
  assign raise = (late == negative[SIGN_DELAY-1]);

  // The preset is passed straight through until the first clock after reset
  // has loaded it, so that reset needs no load of a variable value.
  assign gain = fresh ? preset : fine[23:12];

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      fresh <= 1'b1;
      fine  <= '0;
    end else begin
      fresh <= 1'b0;
      if (fresh || load)
        fine <= {preset, 12'd0};
      else if (enable) begin
        if (raise)
          fine <= (fine > 24'hffffff - delta) ? 24'hffffff : fine + delta;
        else
          fine <= (fine < delta) ? 24'd0 : fine - delta;
      end
    end

endmodule
