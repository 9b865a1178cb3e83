// ==============================================================================
//  lms_gain.sv          sign-sign filtered-x LMS on DTC_GAIN
// ==============================================================================
`timescale 1ps/1ps

module lms_gain #(
    parameter int KP_SHIFT   = 3,
    parameter int KI_SHIFT   = 7,
    parameter int SIGN_DELAY = 5,
    parameter int BLOCK_BITS = 10,
    parameter int QUIET      = 48,
    parameter int LOUD       = 96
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

  // Step gears
  // The step is 2^-(step + gear - 2) codes, so gear 2 is the written step,
  // gears 0 and 1 pull in four and two times faster and gears 3 to 6 settle
  // finer. Near an integer the gain rocks at every step with a period of about
  // two blocks of 2^BLOCK_BITS updates, so the gear is judged on the net count
  // of raises over the last two blocks, once a block. A quiet pair or a pair
  // that changed sign shifts one gear finer, and a loud pair in the same
  // direction as the one before shifts one gear coarser. A flop that is not
  // yet balanced by the offset servo drives the gain one way whatever its
  // error, so no shift is made coarser unless late was 1 for a quarter to three
  // quarters of the block.
  localparam int GEARS     = 7;
  localparam int START     = 2;
  localparam int NET_WIDTH = BLOCK_BITS + 3;

  logic raise, fresh;
  logic [2:0]                  gear;
  logic [BLOCK_BITS-1:0]       count;
  logic signed [NET_WIDTH-1:0] net, total, last, pair, last_pair;
  logic [BLOCK_BITS:0]         ones, ones_total;
  logic                        quiet, reversal, persistent, balanced;
  logic signed [5:0]           shift;

  assign raise = (late == negative[SIGN_DELAY-1]);
  assign total = raise ? net + 2'sd1 : net - 2'sd1;
  assign pair  = total + last;

  assign ones_total = ones + late;
  assign balanced   = (ones_total >= 2 ** (BLOCK_BITS - 2)) && (ones_total <= 3 * 2 ** (BLOCK_BITS - 2));

  assign quiet      = (pair <= QUIET) && (pair >= -QUIET);
  assign reversal   = (pair > 0 && last_pair < 0) || (pair < 0 && last_pair > 0);
  assign persistent = ((pair > LOUD && last_pair > 0) || (pair < -LOUD && last_pair < 0)) && balanced;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      gear      <= 3'(START);
      count     <= '0;
      net       <= '0;
      ones      <= '0;
      last      <= '0;
      last_pair <= '0;
    end else if (fresh || load) begin
      gear      <= 3'(START);
      count     <= '0;
      net       <= '0;
      ones      <= '0;
      last      <= '0;
      last_pair <= '0;
    end else if (enable) begin
      count <= count + 1'b1;
      if (&count) begin
        net       <= '0;
        ones      <= '0;
        last      <= total;
        last_pair <= pair;
        if ((quiet || reversal) && gear < 3'(GEARS - 1))
          gear <= gear + 1'b1;
        else if (persistent && gear > 3'd0)
          gear <= gear - 1'b1;
      end else begin
        net  <= total;
        ones <= ones_total;
      end
    end

  // Gain update
  // late = 1 means the reference edge came first, so clk_fb was late. A late
  // edge on a positive filtered residue means too much delay per unit residue,
  // so the gain moves down. The gain has 16 fractional bits, of which the DTC
  // takes four. The shift is clamped to 0 to 16, one LSB of the fine gain.
  logic [23:0] fine;
  logic [23:0] delta;

  assign shift = 6'(step) + 6'(gear) - 6'(START);
  assign delta = (shift < 0) ? 24'h010000 : (shift > 16) ? 24'h000001 : 24'h010000 >> shift;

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
