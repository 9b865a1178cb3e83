// ==============================================================================
//  invariant_monitor.sv runt, lock, hold and amplitude checks
// ==============================================================================
`timescale 1ps/1fs

module invariant_monitor (
    input  logic [3:0] lanes,
    input  logic [3:0] open,
    input  logic       tracking,
    input  real        phase_error,
    input  real        vtune,
    input  real        settled,
    input  logic       clk_ref,
    input  logic       clk_fb,
    input  logic       freeze,
    input  logic       mod15,
    input  logic       mod17,
    input  logic [6:0] trim_code,
    input  logic       lock_known,
    input  logic       lock,
    input  logic       gain_known,
    input  int         gain,
    input  real        n_value);

  import model_params::*;

  // ----------------------------------------------------------------------------
  //  Limits
  // ----------------------------------------------------------------------------
  localparam real RUNT_SHARE     = 0.8;
  localparam real PERIOD_SHARE   = 0.001;
  localparam real PHASE_LIMIT    = 50.0e-12;
  localparam real HOLD_LIMIT     = 5.0e-3;
  localparam real FREEZE_PERIODS = 2.5;
  localparam int  SHOWN          = 5;

  int failures [1:3] = '{0, 0, 0};

  function automatic void fail(input int invariant, input string what);
    failures[invariant]++;
    if (failures[invariant] <= SHOWN)
      $display("invariant %0d failed at %0.3f ns: %s", invariant, $realtime * 1.0e-3, what);
  endfunction

  final begin
    $display("invariant_failures = %0d", failures[1] + failures[2] + failures[3]);
    for (int k = 1; k <= 3; k++) $display("invariant_%0d_failures = %0d", k, failures[k]);
  end

  // ----------------------------------------------------------------------------
  //  Locked output period
  // ----------------------------------------------------------------------------
  // The reference period is averaged over 16 cycles. N is the fraction's own
  // when it is known (n_value above zero), otherwise the mean modulus over
  // the last 256 clk_fb cycles, within 1/256 of N once they are all in lock.
  localparam int REF_CYCLES = 16;
  localparam int MOD_CYCLES = 256;

  real ref_times [REF_CYCLES];
  int  ref_count = 0;
  int  moduli [MOD_CYCLES];
  int  mod_count = 0;
  int  mod_sum = 0;
  real fb_last = 0.0;
  real fb_period = 8000.0;

  function automatic real ref_period();
    if (ref_count < 2) return 8000.0;
    if (ref_count <= REF_CYCLES)
      return (ref_times[(ref_count - 1) % REF_CYCLES] - ref_times[0]) / (ref_count - 1);
    return (ref_times[(ref_count - 1) % REF_CYCLES] - ref_times[ref_count % REF_CYCLES])
           / (REF_CYCLES - 1);
  endfunction

  // Output period in ps
  function automatic real locked_period();
    real n;
    if (n_value > 0.0) n = n_value;
    else if (mod_count == 0) n = 16.0;
    else n = real'(mod_sum) / ((mod_count < MOD_CYCLES) ? mod_count : MOD_CYCLES);
    return ref_period() / n;
  endfunction

  always @(posedge clk_ref) begin
    ref_times[ref_count % REF_CYCLES] = $realtime;
    ref_count++;
  end

  always @(posedge clk_fb) begin
    int slot, modulus;
    modulus = (mod15 === 1'b1) ? 15 : ((mod17 === 1'b1) ? 17 : 16);
    slot = mod_count % MOD_CYCLES;
    if (mod_count >= MOD_CYCLES) mod_sum -= moduli[slot];
    moduli[slot] = modulus;
    mod_sum += modulus;
    mod_count++;
    if (fb_last > 0.0) fb_period = $realtime - fb_last;
    fb_last = $realtime;
  end

  // ----------------------------------------------------------------------------
  //  Invariant 1: clean lanes from a locked oscillator
  // ----------------------------------------------------------------------------
  real rise_at [4] = '{-1.0, -1.0, -1.0, -1.0};
  real fall_at [4] = '{-1.0, -1.0, -1.0, -1.0};

  task automatic lane_edge(input int lane, input bit rising);
    real period, width, now;
    now = $realtime;
    period = locked_period();
    if (rising) begin
      if (fall_at[lane] >= 0.0 && now - fall_at[lane] < RUNT_SHARE * period / 2)
        fail(1, $sformatf("lane %0d low pulse of %0.1f ps", lane, now - fall_at[lane]));
      if (rise_at[lane] >= 0.0 && now - rise_at[lane] < 1.5 * period
          && (now - rise_at[lane] - period) ** 2 > (PERIOD_SHARE * period) ** 2)
        fail(1, $sformatf("lane %0d period of %0.2f ps against %0.2f ps",
                          lane, now - rise_at[lane], period));
      if (!tracking)
        fail(1, $sformatf("lane %0d edge from a self-oscillating divider", lane));
      if (phase_error > PHASE_LIMIT || phase_error < -PHASE_LIMIT)
        fail(1, $sformatf("lane %0d edge with %0.1f ps at the PFD", lane, phase_error * 1.0e12));
      if (vtune < vt_low_threshold || vtune > vt_high_threshold)
        fail(1, $sformatf("lane %0d edge with vtune %0.3f V outside VT_WIN", lane, vtune));
      rise_at[lane] = now;
    end else begin
      if (rise_at[lane] >= 0.0 && now - rise_at[lane] < RUNT_SHARE * period / 2)
        fail(1, $sformatf("lane %0d high pulse of %0.1f ps", lane, now - rise_at[lane]));
      fall_at[lane] = now;
    end
  endtask

  always @(posedge lanes[0]) lane_edge(0, 1'b1);
  always @(posedge lanes[1]) lane_edge(1, 1'b1);
  always @(posedge lanes[2]) lane_edge(2, 1'b1);
  always @(posedge lanes[3]) lane_edge(3, 1'b1);
  always @(negedge lanes[0]) lane_edge(0, 1'b0);
  always @(negedge lanes[1]) lane_edge(1, 1'b0);
  always @(negedge lanes[2]) lane_edge(2, 1'b0);
  always @(negedge lanes[3]) lane_edge(3, 1'b0);

  // ----------------------------------------------------------------------------
  //  Invariant 2: freeze and hold on a lost reference
  // ----------------------------------------------------------------------------
  // A reference edge counts as missing 1.5 periods after the last one, once
  // 32 edges have given a steady period. The pump must be frozen 2.5 clk_fb
  // periods after the missing edge. From then until the pump is released
  // again the charge on the filter (its settled voltage) must stay within
  // 5 mV, and so must vtune itself once the R-C2 transient of the last pulse
  // has passed (five time constants). A start that loads new presets also
  // ends the hold.
  int  ref_seen = 0;
  int  ref_due = -1;
  int  deadline_due = -1;
  bit  holding = 1'b0;
  bit  [3:0] held_fault;
  real frozen;
  real hold_from;
  int  held_trim;
  int  held_gain;

  always @(posedge clk_ref) begin
    ref_seen++;
    ref_due <= #(1.5 * ref_period()) ref_seen;
  end

  always @(ref_due)
    if (ref_due == ref_seen && ref_seen > 2 * REF_CYCLES && !holding) begin
      deadline_due <= #(FREEZE_PERIODS * fb_period - 0.5 * ref_period()) ref_seen;
    end

  always @(deadline_due) begin
    if (freeze !== 1'b1)
      fail(2, $sformatf("pump not frozen %0.1f clk_fb periods after the first missing reference edge",
                        FREEZE_PERIODS));
    else begin
      holding = 1'b1;
      held_fault = '0;
      frozen = settled;
      hold_from = $realtime;
      held_trim = trim_code;
      held_gain = gain;
    end
  end

  always @(negedge freeze) holding = 1'b0;

  // A start from IDLE or FAULT loads new codes and is not a holdover, so
  // ip_model ends the hold there
  function automatic void end_hold();
    holding = 1'b0;
  endfunction

  always @(vtune or trim_code or gain or lock) if (holding) begin
    if (!held_fault[0] && (settled - frozen) ** 2 > HOLD_LIMIT ** 2) begin
      held_fault[0] = 1'b1;
      fail(2, $sformatf("filter charge moved %0.1f mV while frozen", (settled - frozen) * 1.0e3));
    end
    if (!held_fault[1] && $realtime - hold_from > 5.0e12 * lf_r * lf_c1 * lf_c2 / (lf_c1 + lf_c2)
        && (vtune - frozen) ** 2 > HOLD_LIMIT ** 2) begin
      held_fault[1] = 1'b1;
      fail(2, $sformatf("vtune moved %0.1f mV while frozen", (vtune - frozen) * 1.0e3));
    end
    if (!held_fault[2] && (trim_code != held_trim || (gain_known && gain != held_gain))) begin
      held_fault[2] = 1'b1;
      fail(2, "trim or DTC gain changed while frozen");
    end
    if (!held_fault[3] && lock_known && lock === 1'b1) begin
      held_fault[3] = 1'b1;
      fail(2, "lock high while the reference is lost");
    end
  end

  // ----------------------------------------------------------------------------
  //  Invariant 3: no lock on a self-oscillating divider
  // ----------------------------------------------------------------------------
  // lock may lag a collapse by AMP_DET's release delay, and no longer.
  int collapse = 0;
  int collapse_due = -1;

  always @(posedge lock)
    if (lock_known && !tracking) fail(3, "lock rose while the divider runs on its own");

  always @(tracking) begin
    collapse++;
    if (!tracking) collapse_due <= #(amp_release * PS + 1000.0) collapse;
  end

  always @(collapse_due)
    if (collapse_due == collapse && !tracking && lock_known && lock === 1'b1)
      fail(3, "lock held while the divider runs on its own");

endmodule
