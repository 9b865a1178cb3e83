// ==============================================================================
//  bench_ip.sv          sequencer scenarios around the IP model
// ==============================================================================
`timescale 1ps/1fs

module bench_ip;

  // ----------------------------------------------------------------------------
  //  Reference, IP and register port
  // ----------------------------------------------------------------------------
  localparam realtime HALF = 4000.0;

  logic        ref_in = 1'b0;
  logic        clk_i, clk_q, clk_ib, clk_qb, lock, ref_lost;
  logic [9:0]  monitor_count;
  logic        rst_n       = 1'b1;
  logic        reg_write   = 1'b0;
  logic [2:0]  reg_address = 3'd5;
  logic [15:0] reg_wdata   = 16'd0;
  logic [15:0] reg_rdata;
  bit          ref_running = 1'b1;

  // The reference stops low and restarts half a period after ref_running
  // is set again, at whatever phase that leaves it against clk_fb
  always begin
    wait (ref_running);
    #(HALF);
    if (ref_running) ref_in = !ref_in;
  end

  ip_model dut (
      .ref_in(ref_in), .clk_i(clk_i), .clk_q(clk_q), .clk_ib(clk_ib), .clk_qb(clk_qb),
      .lock(lock), .ref_lost(ref_lost), .monitor_count(monitor_count), .rst_n(rst_n),
      .reg_write(reg_write), .reg_address(reg_address), .reg_wdata(reg_wdata),
      .reg_rdata(reg_rdata));

  // ----------------------------------------------------------------------------
  //  Names
  // ----------------------------------------------------------------------------
  localparam int IDLE = 0, BIAS = 1, AMP_CHECK = 2, BAND_SEARCH = 3, ACQUIRE = 4,
                 CALIBRATE = 5, LOCKED = 6, HOLD = 7, FAULT = 8;
  localparam int CONTROL = 0, FRACTION = 1, BAND = 2, DTC_GAIN = 3, LMS_STEP = 4,
                 STATUS = 5, MONITOR = 6;

  string state_names[9] = '{"IDLE", "BIAS", "AMP_CHECK", "BAND_SEARCH", "ACQUIRE",
                            "CALIBRATE", "LOCKED", "HOLD", "FAULT"};

  string scenario = "";
  int    failures = 0;
  bit    trace    = 1'b0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (state %s at %0.3f us)", scenario, what,
               state_names[state_now()], $realtime / 1.0e6);
    end
  endtask

  function automatic int state_now();
    return int'(dut.logic_top.state);
  endfunction

  // ----------------------------------------------------------------------------
  //  State log and standing checks
  // ----------------------------------------------------------------------------
  // Every scenario keeps the states that it passed through. The standing
  // checks count each rising violation once.
  int visited[$];
  int lock_outside = 0, gate_without_lock = 0, lock_without_amp = 0;

  always @(dut.logic_top.state) begin
    visited.push_back(state_now());
    if (trace)
      $display("  %9.3f us  %s  band %0d", $realtime / 1.0e6, state_names[state_now()],
               dut.logic_top.band);
  end

  always @(posedge dut.logic_top.window_end)
    if (trace)
      $display({"  %9.3f us  window %0d band %0d vt %0d%0d phase_ok %0d bb %0d%0d",
                "  gap_free %0d vtune %.3f trim %0d gain %0d"},
               $realtime / 1.0e6, monitor_count, dut.logic_top.band, dut.logic_top.low_sync,
               dut.logic_top.high_sync, dut.logic_top.phase_ok, dut.logic_top.bb_ones,
               dut.logic_top.bb_zeros, dut.logic_top.gap_free, dut.analog.vtune,
               dut.logic_top.trim_code, dut.logic_top.core.dtc_gain);

  always @(posedge lock)
    if (!(state_now() == LOCKED)) lock_outside++;

  always @(posedge dut.logic_top.gate_en)
    if (lock !== 1'b1) gate_without_lock++;

  // A violation must outlast the zero-time ordering of one time step
  function automatic bit lock_unsafe();
    return lock === 1'b1 && (dut.analog.amp_ok !== 1'b1 || ref_lost !== 1'b0);
  endfunction

  always @(lock or dut.analog.amp_ok or ref_lost)
    if (lock_unsafe())
      #0.001 if (lock_unsafe()) begin
        lock_without_amp++;
        if (trace)
          $display("  lock %b amp_ok %b ref_lost %b at %0.4f ns", lock, dut.analog.amp_ok,
                   ref_lost, $realtime / 1000.0);
      end

  // States as a string of their numbers, "123456" for a cold start to LOCKED
  function automatic bit passed_through(input string states);
    int k;
    k = 0;
    foreach (visited[i])
      if (k < states.len() && visited[i] == states[k] - "0") k++;
    return k == states.len();
  endfunction

  function automatic bit was_visited(input int target);
    foreach (visited[i]) if (visited[i] == target) return 1'b1;
    return 1'b0;
  endfunction

  // ----------------------------------------------------------------------------
  //  Register access
  // ----------------------------------------------------------------------------
  task automatic write(input int address, input int value);
    @(negedge dut.clk_ref);
    reg_address = 3'(address);
    reg_wdata   = 16'(value);
    reg_write   = 1'b1;
    @(negedge dut.clk_ref);
    reg_write   = 1'b0;
    reg_address = 3'(STATUS);
  endtask

  task automatic read(input int address, output logic [15:0] value);
    reg_address = 3'(address);
    #1;
    value = reg_rdata;
    reg_address = 3'(STATUS);
  endtask

  wire [15:0] status_bus = dut.logic_top.status;

  // ----------------------------------------------------------------------------
  //  Sequencing helpers
  // ----------------------------------------------------------------------------
  // Invariant failures of the model, counted per scenario
  int invariant_start [1:3];

  task automatic begin_scenario(input string name);
    scenario = name;
    for (int k = 1; k <= 3; k++) invariant_start[k] = dut.analog.monitor.failures[k];
    $display("scenario %s", name);
    ref_running = 1'b1;

    // The hooks are restored once the reset has closed the gate
    rst_n = 1'b0;
    #20000;
    dut.analog.collapse_amplitude(1.0);
    dut.analog.shift_bands(0.0);
    dut.analog.stick_bb(-1);
    rst_n = 1'b1;
    repeat (2) @(posedge dut.clk_ref);
    #100;
    visited.delete();
    visited.push_back(state_now());
    lock_outside = 0;
    gate_without_lock = 0;
    lock_without_amp = 0;
  endtask

  task automatic end_scenario;
    $display("  invariant failures %0d %0d %0d",
             dut.analog.monitor.failures[1] - invariant_start[1],
             dut.analog.monitor.failures[2] - invariant_start[2],
             dut.analog.monitor.failures[3] - invariant_start[3]);
    check(lock_outside == 0, $sformatf("lock rose outside LOCKED %0d times", lock_outside));
    check(gate_without_lock == 0,
          $sformatf("gate opened without lock %0d times", gate_without_lock));
    check(lock_without_amp == 0,
          $sformatf("lock held without amp_ok or with ref_lost %0d times", lock_without_amp));
  endtask

  task automatic wait_state(input int target, input real microseconds, output bit reached);
    realtime limit;
    limit = $realtime + microseconds * 1.0e6;
    reached = 1'b0;
    while ($realtime < limit && !reached) begin
      #(1000.0);
      reached = state_now() == target;
    end
  endtask

  task automatic cold_start(input int fraction);
    write(FRACTION, fraction);
    write(CONTROL, 16'h0001);
  endtask

  // Lock from the CONTROL write within the specification's 20 us
  task automatic expect_lock(input string what, output realtime took);
    bit      reached;
    realtime from;
    from = $realtime;
    wait_state(LOCKED, 25.0, reached);
    took = $realtime - from;
    check(reached, {what, ": LOCKED not reached"});
    if (!reached) return;
    #(100000.0);
    check(lock === 1'b1, {what, ": lock low in LOCKED"});
    check(dut.logic_top.gate_en === 1'b1, {what, ": gate closed in LOCKED"});
    check(dut.logic_top.freeze === 1'b0, {what, ": pump frozen in LOCKED"});
    check(status_bus[3:0] == 4'(LOCKED), {what, ": STATUS state not LOCKED"});
    check(status_bus[7] == 1'b1, {what, ": STATUS lock bit low"});
    check(monitor_count >= 10'd127 && monitor_count <= 10'd129,
          $sformatf("%s: monitor_count %0d", what, monitor_count));
  endtask

  task automatic stop_reference;
    @(negedge ref_in);
    ref_running = 1'b0;
  endtask

  task automatic restart_reference;
    ref_running = 1'b1;
  endtask

  // ----------------------------------------------------------------------------
  //  Scenarios
  // ----------------------------------------------------------------------------
  task automatic scenario_cold(input string name, input int fraction);
    realtime took;
    begin_scenario(name);
    cold_start(fraction);
    expect_lock("cold start", took);
    $display("  lock after %0.2f us, band %0d", took / 1.0e6, status_bus[14:12]);
    check(took < 20.0e6, $sformatf("lock took %0.2f us", took / 1.0e6));
    check(passed_through("123456"),
          "states out of order");
    check(!was_visited(HOLD) && !was_visited(FAULT), "HOLD or FAULT visited");
    end_scenario();
  endtask

  // Reference lost DELAY_US into STATE for 10 us, then back
  int loss_fraction = 16384;

  task automatic scenario_loss(input string name, input int state, input real delay_us,
                               input real restart_ps = 0.0);
    bit           reached, armed, lost_seen, lock_seen, gate_seen;
    logic [11:0]  gain_before;
    logic [2:0]   band_before;
    realtime      missing, froze, took;
    begin_scenario(name);
    cold_start(loss_fraction);
    wait_state(state, 25.0, reached);
    check(reached, $sformatf("%s not reached", state_names[state]));
    if (!reached) begin
      end_scenario();
      return;
    end
    #(delay_us * 1.0e6);
    check(state_now() == state, "left the state before the loss");
    armed = state == ACQUIRE || state == CALIBRATE || state == LOCKED;
    band_before = dut.logic_top.band;

    stop_reference();
    gain_before = dut.logic_top.core.dtc_gain;
    missing = $realtime + HALF;
    froze = -1.0;
    lost_seen = 1'b0;
    lock_seen = 1'b0;
    gate_seen = 1'b0;
    while ($realtime < missing + 10.0e6) begin
      #(100.0);
      if ($realtime > missing + 40000.0) begin
        if (lock === 1'b1) lock_seen = 1'b1;
        if (dut.logic_top.gate_en === 1'b1) gate_seen = 1'b1;
      end
      if (froze < 0.0 && dut.logic_top.freeze === 1'b1) froze = $realtime - missing;
      if (ref_lost === 1'b1 && !lost_seen) begin
        lost_seen = 1'b1;
        gain_before = dut.logic_top.core.dtc_gain;
      end
    end
    check(!lock_seen, "lock high during the loss");
    check(!gate_seen, "gate open during the loss");
    check(lost_seen == armed, $sformatf("ref_lost %0d during the loss, armed %0d", lost_seen, armed));
    check(dut.logic_top.freeze === 1'b1, "pump not frozen during the loss");
    // The LMS holds from ref_lost on, which follows the pump's freeze in LOCKED
    check(dut.logic_top.core.dtc_gain == gain_before,
          $sformatf("DTC gain moved from %0d to %0d after ref_lost", gain_before,
                    dut.logic_top.core.dtc_gain));
    check(dut.logic_top.band == band_before, "band moved during the loss");
    if (armed) begin
      $display("  freeze %0.2f ns after the first missing edge", froze / 1000.0);
      check(froze >= 0.0 && froze <= 20000.0,
            $sformatf("freeze %0.2f ns after the first missing edge", froze / 1000.0));
    end

    #(restart_ps);
    restart_reference();
    if (armed) begin
      wait_state(HOLD, 1.0, reached);
      check(reached, "HOLD not entered after the return");
      wait_state(ACQUIRE, 3.0, reached);
      check(reached, "ACQUIRE not entered after HOLD");
      check(ref_lost === 1'b0, "ref_lost not cleared on leaving HOLD");
      check(dut.logic_top.core.dtc_gain == gain_before, "DTC gain not held through HOLD");
      check(dut.logic_top.band == band_before, "band not held through HOLD");
    end
    expect_lock("after the return", took);
    $display("  lock %0.2f us after the return", took / 1.0e6);
    end_scenario();
  endtask

  // A cold start that ends in FAULT with CAUSE and never locks
  task automatic expect_fault(input int cause, input real microseconds);
    bit reached;
    wait_state(FAULT, microseconds, reached);
    check(reached, $sformatf("FAULT not reached, cause %0d expected", cause));
    if (!reached) return;
    #(100000.0);
    check(status_bus[6:4] == 3'(cause), $sformatf("cause %0d, expected %0d", status_bus[6:4], cause));
    check(status_bus[3:0] == 4'(FAULT), "STATUS state not FAULT");
    check(dut.logic_top.gate_en === 1'b0 && lock === 1'b0, "gate or lock in FAULT");
    check(dut.logic_top.freeze === 1'b1, "pump not frozen in FAULT");
    check(!was_visited(LOCKED), "LOCKED before FAULT");
  endtask

  // Reference loss in FAULT, then a CONTROL write that leaves it
  task automatic scenario_loss_fault;
    bit      reached;
    realtime took;
    begin_scenario("loss_fault");
    dut.analog.stick_bb(1);
    cold_start(0);
    expect_fault(5, 45.0);
    #(1.0e6);
    stop_reference();
    #(10.0e6);
    check(ref_lost === 1'b1, "ref_lost not set by a loss in FAULT");
    restart_reference();
    #(2.0e6);
    check(state_now() == FAULT, "left FAULT without a CONTROL write");
    check(ref_lost === 1'b1, "ref_lost cleared without a CONTROL write");
    dut.analog.stick_bb(-1);
    write(CONTROL, 16'h0001);
    #(200000.0);
    check(ref_lost === 1'b0, "ref_lost not cleared on leaving FAULT");
    check(status_bus[6:4] == 3'd0, "cause kept after leaving FAULT");
    expect_lock("after leaving FAULT", took);
    end_scenario();
  endtask

  // The oscillator collapses in LOCKED while the divider runs on at its f_SO
  task automatic scenario_collapse;
    realtime took, collapsed, dropped;
    int      most;
    begin_scenario("amp_collapse");
    cold_start(0);
    expect_lock("cold start", took);
    dut.analog.collapse_amplitude(0.0);
    collapsed = $realtime;
    dropped = -1.0;
    most = 0;
    lock_outside = 0;
    while ($realtime < collapsed + 15.0e6) begin
      #(100.0);
      if (dropped < 0.0 && lock !== 1'b1) dropped = $realtime - collapsed;
      if (dropped >= 0.0) check(lock === 1'b0, "lock rose again after the collapse");
      if (dut.logic_top.window_end && monitor_count > most) most = monitor_count;
      if (dropped >= 0.0 && lock === 1'b1) break;
    end
    $display("  lock low %0.1f ns after the collapse, largest count %0d", dropped / 1000.0, most);
    check(dropped >= 0.0 && dropped < 200000.0, "lock did not drop within 200 ns");
    check(most >= 120, $sformatf("divider did not run on (largest count %0d)", most));
    check(status_bus[3:0] == 4'(FAULT) && status_bus[6:4] == 3'd1,
          $sformatf("state %0d cause %0d, expected FAULT cause 1", status_bus[3:0], status_bus[6:4]));
    end_scenario();
  endtask

  task automatic scenario_bank(input string name, input real shift);
    begin_scenario(name);
    dut.analog.shift_bands(shift);
    cold_start(0);
    expect_fault(2, 15.0);
    end_scenario();
  endtask

  task automatic scenario_calibration;
    begin_scenario("cal_fail");
    dut.analog.stick_bb(0);
    cold_start(16384);
    expect_fault(5, 45.0);
    check(was_visited(CALIBRATE), "CALIBRATE not reached");
    end_scenario();
  endtask

  // A CONTROL write leaves FAULT and the IP locks on the written values
  task automatic scenario_fault_exit;
    realtime     took;
    logic [15:0] value;
    begin_scenario("fault_exit");
    dut.analog.shift_bands(600.0e6);
    cold_start(0);
    expect_fault(2, 15.0);
    dut.analog.shift_bands(0.0);
    #(1.0e6);
    check(state_now() == FAULT, "left FAULT on its own");
    write(CONTROL, 16'h0001);
    expect_lock("after leaving FAULT", took);
    read(STATUS, value);
    check(value[6:4] == 3'd0, "cause not cleared by the new start");
    end_scenario();
  endtask

  task automatic scenario_reset;
    realtime     took;
    logic [15:0] value;
    begin_scenario("reset_locked");
    write(BAND, 16'h2205);
    write(DTC_GAIN, 16'h0400);
    cold_start(-13107);
    expect_lock("cold start", took);
    // The gate and the pump respond at once, the enables two cycles later
    rst_n = 1'b0;
    #(100.0);
    check(lock === 1'b0, "lock high in reset");
    check(dut.logic_top.gate_en === 1'b0, "gate open in reset");
    check(dut.logic_top.freeze === 1'b1, "pump not frozen in reset");
    #(24000.0);
    check(dut.logic_top.en_vco === 1'b0 && dut.logic_top.en_bias === 1'b0,
          "bias or oscillator on after three cycles of reset");
    #(26000.0);
    rst_n = 1'b1;
    #(50000.0);
    check(state_now() == IDLE, "not IDLE after reset");
    read(FRACTION, value); check(value == 16'h0000, $sformatf("FRACTION %h after reset", value));
    read(BAND, value);     check(value == 16'h4003, $sformatf("BAND %h after reset", value));
    read(DTC_GAIN, value); check(value == 16'h03c6, $sformatf("DTC_GAIN %h after reset", value));
    read(CONTROL, value);  check(value == 16'h0000, $sformatf("CONTROL %h after reset", value));
    read(STATUS, value);   check(value[11:0] == 12'h000, $sformatf("STATUS %h after reset", value));
    check(ref_lost === 1'b0, "ref_lost after reset");
    visited.delete();
    cold_start(0);
    expect_lock("cold start after reset", took);
    end_scenario();
  endtask

  // Refused writes leave the locked loop alone
  int lock_drops = 0;
  always @(negedge lock) lock_drops++;

  task automatic refuse(input int address, input int value, input int reason);
    logic [15:0] old_value, new_value, status_word;
    logic signed [15:0] fraction_before;
    logic [11:0] gain_before;
    read(address, old_value);
    fraction_before = dut.logic_top.fraction;
    gain_before = dut.logic_top.gain_preset;
    write(address, value);
    read(address, new_value);
    read(STATUS, status_word);
    check(status_word[9] == 1'b1 && status_word[11:10] == 2'(reason),
          $sformatf("write %h to %0d: refusal %b%b, expected reason %0d", value, address,
                    status_word[9], status_word[11:10], reason));
    if (address < STATUS)
      check(new_value == old_value,
            $sformatf("write %h to %0d changed it to %h", value, address, new_value));
    check(dut.logic_top.fraction == fraction_before && dut.logic_top.gain_preset == gain_before,
          $sformatf("write %h to %0d reached the loop", value, address));
    check(state_now() == LOCKED && lock === 1'b1,
          $sformatf("write %h to %0d left LOCKED", value, address));
    write(CONTROL, 16'h0001);
    read(STATUS, status_word);
    check(status_word[9] == 1'b0, "refusal not cleared by a CONTROL write");
  endtask

  task automatic scenario_refused;
    realtime     took;
    logic [15:0] value;
    begin_scenario("refused_writes");
    cold_start(0);
    expect_lock("cold start", took);
    lock_drops = 0;
    refuse(FRACTION, 26215, 1);
    refuse(FRACTION, -26215, 1);
    refuse(FRACTION, 16'h8000, 1);
    refuse(DTC_GAIN, 16'h07d1, 2);
    refuse(DTC_GAIN, 16'h000f, 2);
    refuse(DTC_GAIN, 16'hf3c6, 2);
    refuse(7, 16'h1234, 3);
    refuse(STATUS, 16'h0000, 3);
    refuse(MONITOR, 16'h0000, 3);
    refuse(CONTROL, 16'h0007, 3);

    // Accepted values wait for the next start
    write(FRACTION, 26214);
    write(DTC_GAIN, 16'h07d0);
    read(FRACTION, value);
    check(value == 16'd26214, "FRACTION 26214 refused");
    read(STATUS, value);
    check(value[9] == 1'b0, "an accepted write flagged as refused");
    check(dut.logic_top.fraction == 16'sd0, "an accepted FRACTION reached the running loop");
    #(3.0e6);
    check(state_now() == LOCKED && lock_drops == 0,
          $sformatf("lock dropped %0d times during the writes", lock_drops));
    end_scenario();
  endtask

  // The band steps only after vtune has railed for the settling time
  realtime railed_from = -1.0;
  realtime shortest_rail = 1.0e12;
  int      band_steps = 0;

  always @(dut.logic_top.low_sync or dut.logic_top.high_sync)
    railed_from = (dut.logic_top.low_sync || dut.logic_top.high_sync) ? $realtime : -1.0;

  always @(dut.logic_top.band)
    if (state_now() == ACQUIRE && railed_from >= 0.0) begin
      band_steps++;
      if ($realtime - railed_from < shortest_rail) shortest_rail = $realtime - railed_from;
    end

  task automatic scenario_band_step;
    realtime took;
    begin_scenario("band_step");
    band_steps = 0;
    shortest_rail = 1.0e12;
    write(BAND, 16'h4006);
    write(CONTROL, 16'h0009);
    expect_lock("manual band 6", took);
    $display("  %0d band steps, shortest rail %0.2f us, lock after %0.2f us, band %0d",
             band_steps, shortest_rail / 1.0e6, took / 1.0e6, status_bus[14:12]);
    check(band_steps >= 1, "no band step from band 6");
    check(shortest_rail > 4.0e6, $sformatf("band stepped %0.2f us into a rail", shortest_rail / 1.0e6));
    check(!was_visited(BAND_SEARCH), "BAND_SEARCH with a manual band");
    end_scenario();
  endtask

  // Band, trim and vtune of a cold start's lock at F = 0, so that the starts
  // from presets hold at every corner of the model
  int  lock_band = 4, lock_trim = 108;
  real lock_vtune = 0.571;

  task automatic scenario_lock_point;
    realtime took;
    begin_scenario("lock_point");
    cold_start(0);
    expect_lock("cold start", took);
    lock_band  = dut.logic_top.band;
    lock_trim  = dut.logic_top.trim_code;
    lock_vtune = dut.analog.vtune;
    $display("  band %0d, trim %0d, vtune %0.3f V at the lock", lock_band, lock_trim, lock_vtune);
    end_scenario();
  endtask

  // Starts from written presets, with vtune where a lock at F = 0 leaves it
  task automatic scenario_preset(input string name, input int control, input int target);
    realtime took, written;
    int      cycles;
    begin_scenario(name);
    dut.analog.set_vtune(lock_vtune);
    write(BAND, (lock_trim << 8) | lock_band);
    write(DTC_GAIN, 16'h03c6);
    write(CONTROL, control);
    written = $realtime;
    cycles = 0;
    while (state_now() != target && cycles < 10) begin
      @(posedge dut.clk_ref);
      cycles++;
    end
    check(state_now() == target, $sformatf("%s not entered within 10 cycles", state_names[target]));
    repeat (3) @(posedge dut.clk_ref);
    #1;
    check(dut.logic_top.band == 3'(lock_band) && dut.logic_top.en_vco === 1'b1,
          "band or oscillator not set by the start");
    expect_lock("start from presets", took);
    $display("  %s after %0d cycles, lock after %0.2f us", state_names[target], cycles, took / 1.0e6);
    check(!was_visited(BAND_SEARCH) && !was_visited(BIAS), "start from presets went through BIAS");
    end_scenario();
  endtask

  // The bank moved in 5 MHz steps across one band step, so that the target
  // walks from one band's centre past the next one's
  task automatic scenario_band_walk;
    realtime took, longest;
    string   bands;
    longest = 0.0;
    bands = "";
    for (int k = 0; k <= 10; k++) begin
      begin_scenario($sformatf("band_walk_%0d", 5 * k));
      dut.analog.shift_bands(-5.0e6 * k);
      cold_start(0);
      expect_lock("cold start", took);
      if (took > longest) longest = took;
      bands = {bands, $sformatf(" %0d", status_bus[14:12])};
      check(took < 20.0e6, $sformatf("lock took %0.2f us", took / 1.0e6));
      check(!was_visited(HOLD) && !was_visited(FAULT), "HOLD or FAULT visited");
      end_scenario();
    end
    scenario = "band_walk";
    $display("  longest lock %0.2f us, bands%s", longest / 1.0e6, bands);
  endtask

  // A cold start with DTC_GAIN written 10 % off the DTC table's value. Lock
  // must come within the 20 us of a cold start, the gate must open with the
  // gain within 4 % of that value, and the LMS must pull it within 0.25 % by
  // 120 us after the lock, in its finest gear and without leaving LOCKED.
  // A gain 8.9 % off gives 51 ps at the PFD at F = -512, past invariant 1
  int gain_at_gate = 0;
  always @(posedge dut.logic_top.gate_en) gain_at_gate = dut.logic_top.core.dtc_gain;

  task automatic scenario_gain(input string name, input int fraction, input real scale);
    realtime took, limit;
    real     n_div, target, error, opened;
    bit      stayed;
    begin_scenario(name);
    n_div = 16.0 + fraction / 65536.0;
    target = 16.0 * 127.0 / (n_div * 125.0e6 *
                             (model_params::dtc_delay[127] - model_params::dtc_delay[0]));
    write(DTC_GAIN, $rtoi(target * scale + 0.5));
    gain_at_gate = 0;
    cold_start(fraction);
    expect_lock("cold start", took);
    check(took < 20.0e6, $sformatf("lock took %0.2f us", took / 1.0e6));
    opened = gain_at_gate / target - 1.0;
    $display("  gain %0d at the gate's opening (%+0.2f %%)", gain_at_gate, 100.0 * opened);
    check(opened < 0.04 && opened > -0.04,
          $sformatf("gate opened with the gain %+0.2f %% off", 100.0 * opened));
    stayed = 1'b1;
    limit = $realtime + 120.0e6;
    while ($realtime < limit) begin
      #(1000.0);
      if (state_now() != LOCKED) stayed = 1'b0;
    end
    error = dut.logic_top.core.dtc_gain / target - 1.0;
    $display("  lock after %0.2f us, gain %0d against %0.1f (%+0.2f %%), gear %0d", took / 1.0e6,
             dut.logic_top.core.dtc_gain, target, 100.0 * error, dut.logic_top.core.lms.gear);
    check(stayed, "LOCKED left during the pull-in");
    check(error < 0.0025 && error > -0.0025,
          $sformatf("gain %0d is %+0.2f %% off %0.1f", dut.logic_top.core.dtc_gain, 100.0 * error, target));
    check(dut.logic_top.core.lms.gear == 4'd8, $sformatf("gear %0d", dut.logic_top.core.lms.gear));
    end_scenario();
  endtask

  // A start at CALIBRATE with DTC_GAIN written on the edge before CONTROL must
  // lock as soon as one with the two writes eight edges apart. The gain is
  // written at the DTC table's value, 16 sixteenths or more from the reset
  // value at every corner, so a window that measures from the old value sees
  // twice the limit. The residue is still at F = 0, so the LMS moves the
  // written gain only while its copy of the error transfer settles from reset.

  task automatic start_after_gain(input int gain, input int gap, output realtime took);
    dut.analog.set_vtune(lock_vtune);
    write(BAND, (lock_trim << 8) | lock_band);
    @(negedge dut.clk_ref);
    reg_address = 3'(DTC_GAIN);
    reg_wdata   = 16'(gain);
    reg_write   = 1'b1;
    @(negedge dut.clk_ref);
    reg_write   = 1'b0;
    repeat (gap - 1) @(negedge dut.clk_ref);
    reg_address = 3'(CONTROL);
    reg_wdata   = 16'h0005;
    reg_write   = 1'b1;
    @(negedge dut.clk_ref);
    reg_write   = 1'b0;
    reg_address = 3'(STATUS);
    expect_lock("start at CALIBRATE", took);
    check(!was_visited(BAND_SEARCH) && !was_visited(ACQUIRE),
          "start at CALIBRATE went through another state");
    check(dut.logic_top.core.dtc_gain >= 12'(gain - 4) && dut.logic_top.core.dtc_gain <= 12'(gain + 4),
          $sformatf("gain %0d in LOCKED, %0d written", dut.logic_top.core.dtc_gain, gain));
  endtask

  task automatic scenario_gain_mark;
    realtime spaced, adjacent;
    real     target;
    int      gain;
    target = 16.0 * 127.0 / (16.0 * 125.0e6 *
                             (model_params::dtc_delay[127] - model_params::dtc_delay[0]));
    gain = $rtoi(target + 0.5);

    begin_scenario("gain_mark_spaced");
    start_after_gain(gain, 8, spaced);
    $display("  CONTROL 8 edges after DTC_GAIN %0d, lock after %0.2f us", gain, spaced / 1.0e6);
    end_scenario();

    begin_scenario("gain_mark_adjacent");
    start_after_gain(gain, 1, adjacent);
    $display("  CONTROL 1 edge after DTC_GAIN %0d, lock after %0.2f us", gain, adjacent / 1.0e6);
    check(adjacent < spaced + 0.1e6,
          $sformatf("lock %0.2f us after the CONTROL write, %0.2f us with the writes apart",
                    adjacent / 1.0e6, spaced / 1.0e6));
    end_scenario();
  endtask

  // ----------------------------------------------------------------------------
  //  Selection
  // ----------------------------------------------------------------------------
  string only = "all";

  function automatic bit chosen(input string name);
    return only == "all" || only == name;
  endfunction

  initial begin
    void'($value$plusargs("scenario=%s", only));
    void'($value$plusargs("loss_fraction=%d", loss_fraction));
    trace = $test$plusargs("trace");

    if (chosen("cold_zero"))        scenario_cold("cold_zero", 0);
    if (chosen("cold_low"))         scenario_cold("cold_low", -26214);
    if (chosen("cold_high"))        scenario_cold("cold_high", 26214);
    if (chosen("loss_amp_check"))   scenario_loss("loss_amp_check", AMP_CHECK, 0.1);
    if (chosen("loss_band_search")) scenario_loss("loss_band_search", BAND_SEARCH, 1.5);
    if (chosen("loss_acquire"))     scenario_loss("loss_acquire", ACQUIRE, 1.0);
    if (chosen("loss_calibrate"))   scenario_loss("loss_calibrate", CALIBRATE, 0.5);
    if (chosen("loss_locked"))      scenario_loss("loss_locked", LOCKED, 2.0);
    if (chosen("loss_phases"))
      for (int k = 1; k < 4; k++)
        scenario_loss($sformatf("loss_locked_%0d", 2000 * k), LOCKED, 2.0, 2000.0 * k);
    if (chosen("loss_fault"))       scenario_loss_fault();
    if (chosen("amp_collapse"))     scenario_collapse();
    if (chosen("bank_high"))        scenario_bank("bank_high", 600.0e6);
    if (chosen("bank_low"))         scenario_bank("bank_low", -600.0e6);
    if (chosen("cal_fail"))         scenario_calibration();
    if (chosen("fault_exit"))       scenario_fault_exit();
    if (chosen("reset_locked"))     scenario_reset();
    if (chosen("refused_writes"))   scenario_refused();
    if (chosen("band_step"))        scenario_band_step();
    if (chosen("band_walk"))        scenario_band_walk();
    if (chosen("start_acquire") || chosen("start_calibrate") || chosen("gain_mark"))
      scenario_lock_point();
    if (chosen("start_acquire"))    scenario_preset("start_acquire", 16'h0003, ACQUIRE);
    if (chosen("start_calibrate"))  scenario_preset("start_calibrate", 16'h0005, CALIBRATE);
    if (chosen("gain_mark"))        scenario_gain_mark();
    if (chosen("gain_high"))        scenario_gain("gain_high", 512, 1.1);
    if (chosen("gain_low"))         scenario_gain("gain_low", -512, 0.9);

    if (scenario == "") begin
      $display("bench_ip: ERROR unknown scenario %s", only);
      $finish(1);
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
