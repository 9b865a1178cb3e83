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
    parameter int LOUD       = 96,
    parameter int PULL_BITS  = 5,
    parameter int PULL_FLOOR = 20,
    parameter int FLOOR_BITS = 22,
    parameter int FAST_BITS  = 8,
    parameter int BRISK_BITS = 11,
    parameter int SPAN_BITS  = 7,
    parameter int SPAN_MIN   = 32
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        enable,
    input  logic        load,
    input  logic [15:0] residue,
    input  logic        late,
    input  logic [3:0]  step,
    input  logic [11:0] preset,
    output logic [11:0] gain,
    output logic [11:0] gain_registered,
    output logic        lopsided,
    output logic        brisk_pull
);

  localparam int WIDTH = 28;

  // Error-transfer copy
  // A type-II loop of its own with a proportional path of 2^-KP_SHIFT and an
  // integral path of 2^-KI_SHIFT per reference cycle. The defaults put its
  // crossover at 2.8 MHz with 63 degrees of margin and 0.6 dB of peaking, a
  // first cut of the real loop's error transfer. Its output is the residue as
  // the PFD would see it, and only its sign is used. Its states stay within
  // 2^24.1 for every fraction, so 28 bits leave a factor of 8.
  //
  // Each update adds the shifted error without forming it first, because a
  // subtraction ahead of the sums does not fit one clk_fb period at the slow
  // corner. The scaled residue is a multiple of 256, so for a shift s of 8 or
  // less, (scaled - track) >>> s equals (scaled >>> s) + ~(track >>> s) + 1
  // when the s bits shifted out of track are all 0, and without the 1
  // otherwise. Those two flags are flops beside track, taken from the low
  // bits of its next value, so that the sums' carry-ins come straight from
  // flops rather than through a test of track's low bits.
  //
  // The copy takes the residue one edge late, from a register of its own,
  // so that no path runs from the modulator into its sums. The sign's hold
  // below is one edge shorter for it. The register resets to the middle of
  // the range, which the copy reads as 0, so that the copy's first outputs
  // after reset are those of a copy fed directly.
  logic        [15:0]      residue_copy;
  logic signed [15:0]      centred;

  always_ff @(posedge clk or posedge rst)
    if (rst) residue_copy <= 16'h8000;
    else     residue_copy <= residue;
  logic signed [WIDTH-1:0] scaled, error, track, integral;
  logic signed [WIDTH-1:0] scaled_p, scaled_i, track_p, track_i, track_next;
  logic                    exact_p, exact_i;

  assign centred = {~residue_copy[15], residue_copy[14:0]};
  assign scaled  = WIDTH'(centred) <<< 8;
  assign error   = scaled - track;

  assign scaled_p = scaled >>> KP_SHIFT;
  assign scaled_i = scaled >>> KI_SHIFT;
  assign track_p  = ~(track >>> KP_SHIFT);
  assign track_i  = ~(track >>> KI_SHIFT);
  assign track_next = track + integral + scaled_p + track_p + WIDTH'(exact_p);

  // exact_p and exact_i hold track[KP_SHIFT-1:0] == 0 and
  // track[KI_SHIFT-1:0] == 0, both true at reset, where track is 0
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      track    <= '0;
      integral <= '0;
      exact_p  <= 1'b1;
      exact_i  <= 1'b1;
    end else begin
      track    <= track_next;
      integral <= integral + scaled_i + track_i + WIDTH'(exact_i);
      exact_p  <= track_next[KP_SHIFT-1:0] == '0;
      exact_i  <= track_next[KI_SHIFT-1:0] == '0;
    end

  // Update floor
  // Near an integer the loop tracks the residue ramp, so the copy's output is
  // large only for a few cycles after each wrap of the residue and close to
  // zero in between. A sign taken there follows the DTC's rounding pattern
  // rather than the gain error and walks the gain, so the gain is updated
  // only while the copy's output exceeds a floor. The floor is 1/4 of a wrap
  // (2^FLOOR_BITS) once settling and while a brisk residue pulls in (see
  // Residue speed), and 1/16 (2^PULL_FLOOR) while a slower residue pulls in,
  // where updates are few. On a brisk residue the lower floor let the signs
  // balance with the gain 9 % low at F = 3277 at the fast corner, because
  // there the DTC's rounding outweighs a small copy output.
  logic signed [WIDTH-1:0] floor_level;
  logic                    significant, brisk, pulling;

  assign floor_level = (pulling && !brisk) ? WIDTH'(1) <<< PULL_FLOOR : WIDTH'(1) <<< FLOOR_BITS;
  assign significant = error >= floor_level || error <= -floor_level;

  // Sign alignment
  // The residue input is the phase lead of the edge after next, and the
  // decision on an edge reaches late BB_LATENCY edges after it. The filtered sign
  // is therefore held for BB_LATENCY + 3 edges (SIGN_DELAY), one of them in the
  // residue register, so that both refer to one edge.
  logic [SIGN_DELAY-2:0] negative, above;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      negative <= '0;
      above    <= '0;
    end else begin
      negative <= {negative[SIGN_DELAY-3:0], error[WIDTH-1]};
      above    <= {above[SIGN_DELAY-3:0], significant};
    end

  // Residue speed
  // The residue advances by F each cycle, modulo one period. Below |F| =
  // 2^FAST_BITS (a residue period of 256 cycles or more) the few updates
  // after each wrap are too weak a guide for the coarse pull-in gears, so
  // the pull-in is left at once. From |F| = 2^BRISK_BITS (a wrap every 32
  // cycles or fewer) the residue is brisk: updates come every few cycles,
  // so the pull-in takes the higher floor and steps twice as far.
  logic        [15:0] residue_before;
  logic signed [15:0] increment;
  logic               fast;

  assign increment = residue - residue_before;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      residue_before <= '0;
      fast           <= 1'b0;
      brisk          <= 1'b0;
    end else begin
      residue_before <= residue;
      fast           <= increment >= 16'sd1 <<< FAST_BITS || increment <= -(16'sd1 <<< FAST_BITS);
      brisk          <= increment >= 16'sd1 <<< BRISK_BITS || increment <= -(16'sd1 <<< BRISK_BITS);
    end

  // Step gears
  // The step is 2^-(step + gear - 4) codes, so gear 4 is the written step.
  // Gears 0 and 1 serve only the pull-in after a load, gears 2 and 3 pull in
  // four and two times faster and gears 5 to 8 settle finer.
  //
  // Every load starts the pull-in in gear 0, judged on blocks of
  // 2^PULL_BITS updates. A block of the opposite sign to the one before, or
  // a quiet block (a net count within +-7), shifts one gear finer, and the
  // pull-in ends at gear 4. While the residue is brisk each pull-in gear
  // steps twice as far as the gear's own step, half a code an update in gear
  // 0 at LMS_STEP = 6, every pull-in gear is judged on blocks of half the
  // length, and only a block within +-3 is quiet, because at a few percent of
  // gain error the DTC's rounding leaves the signs only weakly one-sided and
  // a block that still leans one way is still a guide. The short blocks
  // serve gear 0 too: near |F| = 2^BRISK_BITS the updates come in bursts of
  // about six after each wrap, so gear 0 circles the DTC's gain with a period
  // of two wraps, and a block of 32 updates, five wraps, seldom reads that
  // circle as quiet or reversed. A slow residue ends the pull-in at once.
  //
  // Near an integer the gain rocks at every step with a period of about two
  // blocks of 2^BLOCK_BITS updates, so after the pull-in the gear is judged on
  // the net count of raises over the last two blocks, once a block. A quiet
  // pair or a pair that changed sign shifts one gear finer, and a loud pair in
  // the same direction as the one before shifts one gear coarser, down to gear
  // 2. A flop that is not yet balanced by the offset servo drives the gain one
  // way whatever its error, so no shift is made coarser unless late was 1 for
  // a quarter to three quarters of the block.
  localparam int GEARS     = 9;
  localparam int START     = 4;
  localparam int COARSEST  = 2;
  localparam int NET_WIDTH = BLOCK_BITS + 3;

  logic raise, update, pull_end;
  logic [3:0]                  gear, gear_used;
  logic [BLOCK_BITS-1:0]       count;
  logic signed [NET_WIDTH-1:0] net, total, last, pair, last_pair;
  logic [BLOCK_BITS:0]         ones, ones_total;
  logic                        quiet, reversal, persistent, balanced;
  logic                        pull_judge, judge_raise, judge_lower;
  logic signed [5:0]           shift;
  logic                        fresh;

  // late arrives last, so the pair is one sum with the update's sign as a
  // third term rather than a sum of the block's total.
  logic signed [NET_WIDTH-1:0] vote;

  assign raise  = (late == negative[SIGN_DELAY-2]);
  assign update = above[SIGN_DELAY-2];
  assign vote   = !update ? NET_WIDTH'(0) : raise ? NET_WIDTH'(1) : -NET_WIDTH'(1);
  assign total  = net + vote;
  assign pair   = net + last + vote;

  assign ones_total = ones + late;
  assign balanced   = (ones_total >= 2 ** (BLOCK_BITS - 2)) && (ones_total <= 3 * 2 ** (BLOCK_BITS - 2));

  assign quiet      = (pair <= QUIET) && (pair >= -QUIET);
  assign reversal   = (pair > 0 && last_pair < 0) || (pair < 0 && last_pair > 0);
  assign persistent = ((pair > LOUD && last_pair > 0) || (pair < -LOUD && last_pair < 0)) && balanced;

  assign pull_end      = update && count[PULL_BITS-2:0] == '1 && (count[PULL_BITS-1] || brisk);
  // A pull-in block is judged only on an update, where total is net + 1 on
  // a raise and net - 1 on a lower. Both outcomes are formed from net and
  // last, and late picks one at the end of the path. A quiet block's net
  // count lies within +-3 on a brisk residue and within +-7 otherwise.
  localparam int BRISK_QUIET = 2 ** (PULL_BITS - 3);
  localparam int SLOW_QUIET  = 2 ** (PULL_BITS - 2);

  logic quiet_raise, quiet_lower;

  assign quiet_raise = brisk ? (net > -(BRISK_QUIET + 1) && net < BRISK_QUIET - 1)
                             : (net > -(SLOW_QUIET + 1) && net < SLOW_QUIET - 1);
  assign quiet_lower = brisk ? (net > -(BRISK_QUIET - 1) && net < BRISK_QUIET + 1)
                             : (net > -(SLOW_QUIET - 1) && net < SLOW_QUIET + 1);
  assign judge_raise = quiet_raise || (net >= 0 && last < 0) || (net <= -2 && last > 0);
  assign judge_lower = quiet_lower || (net >= 2 && last < 0) || (net <= 0 && last > 0);
  assign pull_judge  = raise ? judge_raise : judge_lower;
  assign brisk_pull  = pulling && brisk;

  assign gear_used = (pulling && !fast) ? 4'(START) : gear;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      gear      <= '0;
      pulling   <= 1'b1;
      count     <= '0;
      net       <= '0;
      ones      <= '0;
      last      <= '0;
      last_pair <= '0;
    end else if (fresh || load) begin
      gear      <= '0;
      pulling   <= 1'b1;
      count     <= '0;
      net       <= '0;
      ones      <= '0;
      last      <= '0;
      last_pair <= '0;
    end else if (enable && pulling) begin

      // Pull-in
      if (!fast || (pull_end && pull_judge && gear == 4'(START - 1))) begin
        gear    <= 4'(START);
        pulling <= 1'b0;
        count   <= '0;
        net     <= '0;
        ones    <= '0;
        last    <= '0;
      end else if (pull_end) begin
        count <= count + 1'b1;
        net   <= '0;
        last  <= total;
        if (pull_judge) gear <= gear + 1'b1;
      end else if (update) begin
        count <= count + 1'b1;
        net   <= total;
      end

    end else if (enable) begin

      // Settling
      count <= count + 1'b1;
      if (&count) begin
        net       <= '0;
        ones      <= '0;
        last      <= total;
        last_pair <= pair;
        if ((quiet || reversal) && gear < 4'(GEARS - 1))
          gear <= gear + 1'b1;
        else if (persistent && gear > 4'(COARSEST))
          gear <= gear - 1'b1;
      end else begin
        net  <= total;
        ones <= ones_total;
      end
    end

  // Balance of the updates
  // The settling check of CALIBRATE measures how far the gain moved, which
  // says little where updates are rare or their signs agree only weakly with
  // the error, as at small fractions. The updates are therefore also counted
  // over spans of 2^SPAN_BITS enabled cycles, and lopsided is set when the last
  // two spans held SPAN_MIN updates or more and their net count of raises
  // exceeded a quarter of them. A load or a stop of the LMS clears it.
  localparam int SPAN_WIDTH = SPAN_BITS + 3;

  logic [SPAN_BITS-1:0]         span_count;
  logic [SPAN_WIDTH-1:0]        span_updates, span_updates_last, pair_updates;
  logic signed [SPAN_WIDTH-1:0] span_net, span_net_last, pair_net, quarter;

  assign pair_updates = span_updates + span_updates_last + SPAN_WIDTH'(update);
  assign pair_net     = span_net + span_net_last
                        + (!update ? SPAN_WIDTH'(0) : raise ? SPAN_WIDTH'(1) : -SPAN_WIDTH'(1));
  assign quarter      = $signed(pair_updates >> 2);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      span_count        <= '0;
      span_updates      <= '0;
      span_updates_last <= '0;
      span_net          <= '0;
      span_net_last     <= '0;
      lopsided          <= 1'b0;
    end else if (fresh || load || !enable) begin
      span_count        <= '0;
      span_updates      <= '0;
      span_updates_last <= '0;
      span_net          <= '0;
      span_net_last     <= '0;
      lopsided          <= 1'b0;
    end else begin
      span_count <= span_count + 1'b1;
      if (&span_count) begin
        span_updates      <= '0;
        span_net          <= '0;
        span_updates_last <= span_updates + SPAN_WIDTH'(update);
        span_net_last     <= pair_net - span_net_last;
        lopsided          <= pair_updates >= SPAN_WIDTH'(SPAN_MIN)
                             && (pair_net > quarter || pair_net < -quarter);
      end else begin
        span_updates <= span_updates + SPAN_WIDTH'(update);
        span_net     <= pair_net - span_net_last;
      end
    end

  // Gain update
  // late = 1 means the reference edge came first, so clk_fb was late. A late
  // edge on a positive filtered residue means too much delay per unit residue,
  // so the gain moves down. The gain has 16 fractional bits, of which the DTC
  // takes four. The shift is clamped to 0 to 16, one LSB of the fine gain,
  // and a brisk pull-in doubles the step after the shifter rather than
  // adding a term to the shift, which is on one of the longest paths of the
  // clk_fb domain.
  logic [23:0] fine;
  logic [23:0] plain, delta;
  logic [24:0] raised, lowered;

  assign shift = 6'(step) + 6'(gear_used) - 6'(START);
  assign plain = (shift < 0) ? 24'h010000 : (shift > 16) ? 24'h000001 : 24'h010000 >> shift;
  assign delta = (pulling && brisk) ? {plain[22:0], 1'b0} : plain;

  // The carry out of each sum marks the clamp, so that the clamp needs no
  // comparison of its own beside the sum.
  assign raised  = {1'b0, fine} + {1'b0, delta};
  assign lowered = {1'b0, fine} - {1'b0, delta};

  // The preset is passed straight through until the first clock after reset
  // has loaded it, so that reset needs no load of a variable value.
  assign gain            = fresh ? preset : fine[23:12];
  assign gain_registered = fine[23:12];

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      fresh <= 1'b1;
      fine  <= '0;
    end else begin
      fresh <= 1'b0;
      if (fresh || load)
        fine <= {preset, 12'd0};
      else if (enable && update) begin
        if (raise)
          fine <= raised[24] ? 24'hffffff : raised[23:0];
        else
          fine <= lowered[24] ? 24'd0 : lowered[23:0];
      end
    end

endmodule
