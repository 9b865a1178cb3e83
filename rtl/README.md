# Synthesizer Logic

## 1. Design

The logic top, synth_logic, holds two clock domains. The clk_ref domain runs at
125 MHz from REF_RX and contains the register block, the start-up sequencer and
the lock monitor. The clk_fb domain (fb_domain) is clocked by the DTC output and
contains the modulator, the DTC code, the LMS, the bang-bang offset servo and
the reference watchdog. A Gray-coded counter of clk_fb edges is the only other
register clocked by clk_fb. Single-bit controls cross into clk_fb through two
flops. The multi-bit values that cross (fraction, presets and LMS step) are
sampled without a synchroniser. The DTC gain, the LMS's load and its
lopsided flag cross back into clk_ref through two flops for the settling check
of CALIBRATE. The fraction changes only in IDLE, at the start
of BAND_SEARCH with the loop open and at the entry to ACQUIRE, while the pump
is frozen. The presets change only while preset_load is high. A write to
LMS_STEP can give one LMS step of a mixed size.

Reset is asserted at once by rst_n and released on the second edge of each
clock, so the first register write is taken on the third clk_ref edge after
rst_n rises. After reset the sequencer waits in IDLE with the bias and the
oscillator off until CONTROL.enable is written.

The modules are listed below.

| Module | Clock | Function |
|---|---|---|
| synth_logic | both | Top, synchronisers, paths without a clock |
| reg_block | clk_ref | Register port, range checks, readback |
| sequencer | clk_ref | States BIAS to FAULT, controls, timeouts |
| lock_monitor | clk_ref | 128-cycle windows, clk_fb count, reference gaps |
| fb_counter | clk_fb | Gray count of clk_fb edges |
| fb_domain | clk_fb | Modulator, DTC code, LMS, servo, watchdog |

synth_logic sets SERVO_FAST in fb_domain, so the offset servo steps on two net
bang-bang decisions while the LMS is off or pulling in on a brisk residue
(section 2.4), and on 128 otherwise. In the slow
mode each step in the same direction as the one before halves the count for
the next, down to two, and a reversal restores 128. The servo thus follows a
balance point that moves while the LMS pulls the gain in, and dithers at the
full count once balanced. The loop decks' wrapper (rtl/cosim/loop_cosim.sv)
keeps the slow servo.

The ports of synth_logic are listed below. Inputs from the analog blocks are
asynchronous and pass through two clk_ref flops before the sequencer uses them.

| Port | Direction | Description |
|---|---|---|
| clk_ref | input | REF_RX output, 125 MHz |
| clk_fb | input | DTC output, rising edge active |
| rst_n | input | Asynchronous reset, released on each clock |
| bb | input | BB_FLOP output, 1 when the reference edge came first |
| amp_ok | input | AMP_DET output |
| vt_low, vt_high | input | VT_WIN outputs, vtune below 0.35 V or above vdd - 0.35 V |
| wide | input | PW_DET flag, latched until pw_clear |
| reg_write, reg_address[2:0], reg_wdata[15:0] | input | Register port, synchronous to clk_ref |
| reg_rdata[15:0] | output | Register read data, follows reg_address |
| lock | output | Lock flag, cleared at once by amp_ok, ref_lost or wide |
| ref_lost | output | Loss of reference, clk_fb domain, sticky |
| monitor_count[9:0] | output | clk_fb edges in the last 128-cycle window |
| en_bias, en_vco | output | BIAS and VCO enables |
| band[2:0] | output | MIM bank code |
| gate_en | output | Output gate enable |
| freeze, preset | output | Pump freeze and vtune preset |
| pw_clear | output | Clears the PW_DET flag |
| align | output | High through the first cycles of ACQUIRE's preset; synth_core's MMD has no align input, so it goes nowhere |
| mod15, mod17 | output | Modulus of the next MMD cycle |
| dtc_code[6:0], trim_code[6:0] | output | DTC and BB_TRIM codes |

## 2. Registers

The registers sit on the register port. A write is taken on the rising clk_ref
edge that sees reg_write high. reg_rdata follows reg_address without a clock.
The register map is given below.

| Address | Name | Access | Reset |
|---|---|---|---|
| 0 | CONTROL | read, write | 0x0000 |
| 1 | FRACTION | read, write | 0x0000 |
| 2 | BAND | read, write | 0x4003 |
| 3 | DTC_GAIN | read, write | 0x03C6 |
| 4 | LMS_STEP | read, write | 0x0006 |
| 5 | STATUS | read | |
| 6 | MONITOR | read | |

### 2.1 CONTROL

The fields of CONTROL are given below.

| Bits | Field | Meaning |
|---|---|---|
| 0 | enable | 1 runs the sequence, 0 returns to IDLE with everything off |
| 2:1 | start | State entered when the sequence starts: 0 BIAS (cold start), 1 ACQUIRE, 2 CALIBRATE, 3 refused |
| 3 | manual_band | 1 skips BAND_SEARCH and uses BAND.band |
| 4 | lms_off | 1 keeps DTC_GAIN at its written value |
| 5 | servo_off | 1 keeps BB_TRIM at BAND.trim |
| 15:6 | | Ignored, read as 0 |

A write with enable = 1 starts the sequence when the state is IDLE or FAULT. In
any other state it changes only lms_off and servo_off. A write with enable = 0
returns to IDLE from every state. Every start loads the fraction, the band, the
DTC gain and the trim from FRACTION, BAND and DTC_GAIN. A write to those
registers while the sequence runs is kept and takes effect at the next start.

A start at ACQUIRE or CALIBRATE turns the bias and the oscillator on at once
and skips BIAS, AMP_CHECK and BAND_SEARCH. A start at CALIBRATE also skips the
vtune preset of ACQUIRE, so a loop that is already near lock keeps its vtune. To start from presets after reset, BAND,
DTC_GAIN and FRACTION are written on the third to fifth clk_ref edges after
rst_n rises and CONTROL = 0x0005 (CALIBRATE) or 0x0003 (ACQUIRE) on the sixth.
The state changes on the seventh edge and the loop controls follow on the
eighth. Before the start the oscillator and bias are off and the pump is
frozen, so a transistor loop started near lock must hold its own state for
those eight cycles.

### 2.2 FRACTION, BAND, DTC_GAIN and LMS_STEP

The fields of the value registers are given below.

| Register | Bits | Meaning | Range |
|---|---|---|---|
| FRACTION | 15:0 | F, two's complement, N = 16 + F / 65536 | -26214 to 26214 |
| BAND | 2:0 | Band for a manual band or a start at ACQUIRE or CALIBRATE, 0 is the lowest frequency | 0 to 7 |
| BAND | 14:8 | BB_TRIM preset | 0 to 127 |
| DTC_GAIN | 11:0 | DTC codes per MMD input period, four fractional bits | 0x010 to 0x7D0 (1.0 to 125.0) |
| LMS_STEP | 3:0 | Starting LMS step of 2^-LMS_STEP codes per MMD input period (section 2.4) | 0 to 15 |

LMS_STEP is used live. The upper bits of BAND and LMS_STEP are ignored.

### 2.3 STATUS and MONITOR

The fields of the read-only registers are given below.

| Register | Bits | Meaning |
|---|---|---|
| STATUS | 3:0 | State: 0 IDLE, 1 BIAS, 2 AMP_CHECK, 3 BAND_SEARCH, 4 ACQUIRE, 5 CALIBRATE, 6 LOCKED, 7 HOLD, 8 FAULT |
| STATUS | 6:4 | Fault cause (table below), kept until the next start |
| STATUS | 7 | lock output |
| STATUS | 8 | ref_lost, synchronised to clk_ref |
| STATUS | 9 | A write was refused, kept until the next accepted CONTROL write |
| STATUS | 11:10 | Refusal: 1 FRACTION out of range, 2 DTC_GAIN out of range, 3 read-only or unknown address or CONTROL.start = 3 |
| STATUS | 14:12 | Band in use |
| STATUS | 15 | amp_ok, synchronised |
| MONITOR | 9:0 | clk_fb edges in the last 128-cycle window (monitor_count) |
| MONITOR | 10 | No wide pump pulse in the last window |
| MONITOR | 11 | vtune inside VT_WIN through the last window |
| MONITOR | 12 | bb took both values in the last window |

A refused write changes no register, no state and no output other than
STATUS bits 11:9. The fault causes are given below.

| Cause | State | Condition |
|---|---|---|
| 1 | AMP_CHECK | amp_ok not held for 64 cycles within 512 cycles |
| 2 | BAND_SEARCH | The target count lies more than 2 counts beyond band 7 or band 0 |
| 3 | ACQUIRE | A band step would leave the bank |
| 4 | ACQUIRE | Neither settled nor railed within 2048 cycles, or a fourth band step |
| 5 | CALIBRATE | No two good windows in a row within 16 windows |
| 6 | HOLD, FAULT | ref_lost not cleared within 64 cycles of the clear request |
| 7 | BAND_SEARCH | 16 windows spoilt by reference gaps |

### 2.4 LMS updates and step gears

The LMS updates the gain only while its copy of the error transfer gives an
output above a floor. Near an integer fraction the loop tracks the residue
ramp, so the copy's output is large only for a few cycles after each wrap of
the residue, and a sign taken between the wraps follows the DTC's rounding
pattern rather than the gain error. The floor is 1/4 of a wrap after the
pull-in and during the pull-in on a brisk residue, one that advances by 2048
or more a cycle (|F| >= 2048, a wrap every 32 cycles or fewer), where a
smaller copy output follows the DTC's rounding more than a gain error of a
few percent. During the pull-in on a slower residue it is 1/16 of a wrap. At
F = 0 the residue is still and the gain is never updated.

The step is shifted in gears so that the gain pulls in fast from a wrong
preset and then settles fine. In gear g the step is 2^-(LMS_STEP + g - 4)
codes per MMD input period, clamped to 1 code at the coarse end and to 2^-16
codes at the fine end. Gear 4 is the written step. The gear is kept while the
LMS is off, so the gain held through HOLD resumes at the step it had.

Every preset load (every start) begins a pull-in in gear 0. The pull-in is
judged on blocks of 32 updates. A block whose net count of raises lies within
+-7, or whose sign is opposite to that of the block before, shifts one gear
finer, and the pull-in ends on reaching gear 4. On a brisk residue each
pull-in gear steps twice as far as the table below gives, every pull-in gear
is judged on blocks of 16 updates, and only a block within +-3 is quiet: a
block that still leans one way keeps the gear, because at a few percent of
gain error the DTC's rounding leaves the signs only weakly one-sided. Near
|F| = 2048 the updates come in bursts of about six after each wrap, so gear
0 circles the DTC's gain with a period of two wraps, which a block of 32
updates (five wraps) seldom reads as quiet or reversed. A
residue that advances by less than 256 a cycle (|F| < 256) ends the pull-in
at once, because its updates come only after each wrap and a short block
cannot be judged.

The copy of the error transfer takes the residue from a register of its own,
one edge after the modulator, and holds its sign one edge less, so that no
path runs from the modulator into its sums. The register resets to the
middle of the range, which the copy reads as 0, so that the copy's outputs
are those of a copy fed directly from reset on.

After the pull-in the gear is judged once every block of 1024 enabled cycles
(8.2 us at 125 MHz) from the net count of raises over the last two blocks. A
pair of blocks is used because near an integer fraction the gain rocks with a
period of about two blocks at every step. The rules are given below, the
first that applies being taken.

| Net of the last two blocks | Gear |
|---|---|
| Within +-48 | One finer, up to 8 |
| Sign opposite to the pair before | One finer, up to 8 |
| Beyond +-96 and the same sign as the pair before, with late at 1 for 256 to 768 cycles of the block | One coarser, down to 2 |
| Otherwise | Kept |

The steps at the reset value of LMS_STEP are given below.

| Gear | Step, codes per MMD input period | Step, sixteenths of DTC_GAIN | Used |
|---|---|---|---|
| 0 | 1/4 (1/2 in a brisk pull-in) | 4 (8) | Pull-in |
| 1 | 1/8 (1/4) | 2 (4) | Pull-in |
| 2 | 1/16 (1/8) | 1 (2) | Pull-in, settling |
| 3 | 1/32 (1/16) | 1/2 (1) | Pull-in, settling |
| 4 | 1/64 | 1/4 | Settling |
| 5 | 1/128 | 1/8 | Settling |
| 6 | 1/256 | 1/16 | Settling |
| 7 | 1/512 | 1/32 | Settling |
| 8 | 1/1024 | 1/64 | Settling |

The condition on late keeps a flop that the offset servo has not yet
balanced from being taken for a gain error.

The LMS also counts its updates over spans of 128 enabled cycles. It reports
them as lopsided when the last two spans held 32 updates or more and their net
count of raises exceeded a quarter of them. The flag is judged once a span and
cleared by a load and whenever the LMS is off. It changes no gear and serves
only the settling check of CALIBRATE (section 3). From the reset preset the
cold starts at F = 3277, 6554 and +-26214 lock 11.3 to 15.7 us after reset at
every corner of the model (note on the cold starts' pull-in). From a
correct preset the LMS reaches gear 8 after four quiet pairs, about 33 us
after the pull-in.

## 3. Sequencer

The sequencer runs on clk_ref. Each state, its controls and its exits are
given below. A cycle is one reference period of 8 ns.

| State | Controls | Leaves when | Timeout, cause |
|---|---|---|---|
| IDLE | Everything off, pump frozen, presets loaded | CONTROL write with enable = 1 | |
| BIAS | Bias on | 256 cycles | |
| AMP_CHECK | Oscillator on at band 3 (or BAND.band), vtune preset | amp_ok for 64 cycles in a row | 512 cycles, 1 |
| BAND_SEARCH | Loop open, N = 16, vtune preset | Three trial windows and a final count | 2 (out of reach), 7 (16 windows spoilt) |
| ACQUIRE | 32 cycles of preset, then pump, modulator, DTC and servo on | vtune inside VT_WIN for 256 cycles in a row | 2048 cycles, 4, or 3 at the bank's edge |
| CALIBRATE | LMS on | Two good windows in a row | 16 windows, 5 |
| LOCKED | Lock and gate after one more check of the live flags | ref_lost or wide to HOLD, amp_ok to AMP_CHECK, vtune or count to ACQUIRE | |
| HOLD | Pump, LMS, servo, DTC gain and band held, gate closed | 128 cycles without a reference gap, then the ref_lost handshake | 64 cycles of handshake, 6 |
| FAULT | Everything held, cause in STATUS | CONTROL write, through the handshake | |

The band search is a successive approximation that sets each bit of the band
in turn. A trial band is too fast when its window counts more than
128 + F / 8192 clk_fb edges. After the final count, band 7 still too slow or
band 0 still too fast by more than two counts ends in FAULT. Two counts are
62 MHz at the VCO, the reach of vtune from mid window to either edge of VT_WIN
at 250 MHz/V.

The search ends on the highest band that was not too fast, and the band above
it was always one of the trials. The final count compares the two, and the
band above is taken when the final band misses the target by more than that
trial did. A window counts whole edges, so a trial can read one count fast
and leave the search one band low, where vtune would rail and step the band
4.1 us later.

In ACQUIRE a vtune that stays outside VT_WIN for 512 cycles in a row (4.1 us)
steps the band once towards that side and restarts the state. The loop, at a
2 MHz crossover with 56 degrees of margin, settles from the preset in about
1 us, and 4 us is the settling allowance of the lock-time budget, so a
pull-in that overshoots the window never steps the band. Three steps are
allowed per start.

A good window in CALIBRATE has no wide pump pulse, vtune inside VT_WIN, amp_ok
throughout, no reference gap, a count within 1 of 128 and a still LMS gain.
Over the two good windows the bang-bang flag must also have taken both values. A balanced servo
holds each value for up to 128 clk_fb cycles, which is why the pair is
judged together. A stuck flag therefore ends in FAULT with cause 5.

The gain counts as still when it moved by no more than an eighth of the most
that the LMS can move it at the written step over the last two windows, which
is 8 sixteenths at LMS_STEP = 6. A gain that is still pulling in leaves a
sawtooth phase error at the PFD once per residue period, which PW_DET does
not see, so the gate must wait for it. The gain is sampled through two flops
and a sample is taken only within half that limit of the one before, to reject
a word caught across a carry. The check halves with every step above 6 and is
under one sixteenth above LMS_STEP = 8, where it no longer sees a pull-in. A
start from a DTC_GAIN several percent off therefore locks later (section 5).

Where updates are rare or agree only weakly with the gain error, a gain far
off can move by less than that limit. A window therefore also fails while the
LMS reports its updates as lopsided. At fractions near an integer two spans
hold fewer than 32 updates and the flag is never set, so the gate can still
open on a wrong preset there, and elsewhere updates mixed enough to stay under
the flag's threshold can let it open too. The limits of both checks are given
in the note "Logic: the gate opened on a wrong DTC gain at small fractions".

A preset written just before a start reaches the gain sample only after the
load has crossed into clk_fb and the gain has come back, several clk_ref
edges later. The gain marks therefore follow the sample, and no window counts
as still, while preset_load is high, while the synchronised load of the LMS is
high and for four edges after both have fallen. CONTROL may thus be written on
the edge after DTC_GAIN.

Entries to ACQUIRE after a start, a band search or a band step preset vtune. The entry after HOLD keeps the held vtune,
because the filter's charge must not move between the loss of the reference
and the release of the pump.

## 4. Paths without a clock

The clk_ref domain stops with the reference, so the safety paths are
combinational in synth_logic. Their terms are given below.

| Output | Logic |
|---|---|
| freeze | sequencer freeze, or ref_lost, or wide in LOCKED |
| gate_en | sequencer gate and amp_ok, without ref_lost or wide |
| lock | LOCKED after its check and amp_ok, without ref_lost or wide |
| pw_clear | sequencer clear, or the window's own clear outside LOCKED |

The gate closes at once on reset and on a stop, while en_vco, en_bias and the
band hold for one more clk_ref cycle. Those three flops take the reset
synchronously and are unknown until clk_ref runs. The band, preset and align
outputs leave one cycle after the gate in every state change, so that the
oscillator never moves while a lane is open.

The watchdog compares the clk_fb samples of a two-bit Gray count of reference
edges. It sets ref_lost on the clk_fb edge that closes the second empty period
in a row, 1.0 to 2.0 clk_fb periods after the first missing reference edge.
The second period is judged from the unsynchronised count, which cannot move
near that edge unless the period before held an edge. The path from the
reference count to ref_lost is asynchronous and must be excluded from timing.

## 5. Verification

The unit testbenches run with `tests/logic/run.sh` (`make logic`). Their results
are given below.

| Testbench | Checks | Result |
|---|---|---|
| tb_reg_block | Reset values, range edges taken and refused in both directions, refusal causes, unchanged registers, requests | 51 passed |
| tb_lock_monitor | Counts at 120 to 136 edges a window, lock range, flags, wide clear, reference gap, restart | 148 passed |
| tb_sequencer | Band search at six targets with the nearer of the last two bands taken either way, reach edges, out of reach on both sides, band step after 512 railed cycles, stuck flag, no amplitude, clean start | 19 passed |
| tb_watchdog | One empty period never trips, two do at four phases within 0.01 period of 2 - phase / T, pull-in at 1.5 % either way, clear, disarmed | 27 passed |
| tb_servo | Direction, pace halved on steps the same way and restored on a reversal and a load, balance, limits, fast acquisition | 18 passed |
| tb_modulator, tb_dtc_coder | clk_fb arithmetic | 40, 14 passed |
| tb_lms | Gain 20 % off either way at five fractions settles within 0.25 % of a known loop's gain, an inverted sign drives it away | 12 passed, worst -0.13 % |
| tb_lms_gear | Pull-in left at once on a slow residue, gain after each block of steady raises and lowers in gears 4 to 2, no update on a still residue, finer gears on quiet and reversed pairs, no coarser gear on an unbalanced flop, hold while off, load, pull-in at half a code an update on a brisk residue and its finer gears on blocks of 16, step 0, saturation, lopsided flag on steady raises and not on alternate updates, cleared by a load and without updates | 32 passed |

run.sh then maps synth_logic with Yosys, printing the cell and flip-flop
counts and failing on any latch, and runs the logic bench script on one short
scenario, which must give both figures at 0, and checks that a garbled
parameter file (tests/cases/logic_garbled_params.txt), an unknown scenario and
a tree without the model each stop it.

The logic bench, `bash benches/logic_bench.sh`, runs the scenarios of
`tests/logic/bench_ip.sv` around the IP model (model/ip_model.sv) and the
reset test `tests/logic/reset_test.sv` on synth_logic alone. It prints
`failures` and `reset_unknown_outputs`. Its arguments pass to the scenario
run, so `+model_params=FILE` sets the model's corner and `+scenario=NAME`
runs one scenario. The scenarios are listed below with the figures of one run
at the model's typical defaults.

| Scenario | What is checked | Figure |
|---|---|---|
| cold_zero, cold_low, cold_high | F = 0, -26214 and 26214: states in order, lock, gate, freeze, STATUS, count | lock 11.23, 13.28 and 13.28 us after the CONTROL write, bands 4, 1 and 6 |
| loss_amp_check, loss_band_search | 10 us without reference: no ref_lost, no lock, codes kept, lock after the return | lock 9.07 and 8.13 us after the return |
| loss_acquire, loss_calibrate, loss_locked | Freeze within 20 ns, ref_lost, gate closed, DTC gain and band held through HOLD | freeze 8.3, 16.6 and 0.7 ns after the first missing edge |
| loss_phases | loss_locked again with the reference restarted 2, 4 and 6 ns later | lock 4.45 to 4.46 us after each return |
| loss_fault | ref_lost set in FAULT, kept until a CONTROL write, cleared by it, lock after | |
| amp_collapse | Lock drops with amp_ok and never returns while the divider runs on, FAULT cause 1 | lock low 7.3 ns after the collapse, largest count 130 |
| bank_high, bank_low | Bands moved 600 MHz up and down, FAULT cause 2, never locked | |
| cal_fail | Flag stuck at 0, FAULT cause 5 after CALIBRATE | |
| fault_exit | FAULT cause 2, CONTROL write, lock with cause cleared | |
| reset_locked | Reset in LOCKED: gate and freeze at once, enables within three cycles, reset values, lock again | |
| refused_writes | Ten refused writes in LOCKED, each flagged with its cause and without effect, accepted writes kept for the next start | |
| band_step | Manual band 6 at F = 0 steps down after a rail of more than 4 us | one step, rail 4.11 us, lock after 12.09 us |
| band_walk | Bank moved down in 5 MHz steps to 50 MHz, eleven cold starts at F = 0, no HOLD or FAULT | longest lock 11.40 us, bands 4 4 4 4 4 5 4 5 4 5 5 |
| lock_point | Cold start at F = 0 whose band, trim and vtune at the lock the starts from presets use | band 4, trim 108, vtune 0.572 V |
| start_acquire, start_calibrate | Starts from presets enter their state two cycles after the CONTROL write | lock after 4.41 and 3.06 us |
| gain_mark | Start at CALIBRATE at F = 0 from the presets of lock_point, with DTC_GAIN at the DTC table's value and CONTROL written 8 edges and 1 edge after it: lock no more than 0.1 us later with the adjacent writes, written gain kept | lock after 3.09 us in both |
| gain_high, gain_low | DTC_GAIN written 10 % above the DTC table's value at F = 512 and 10 % below at F = -512: lock within 20 us, gain within 4 % when the gate opens, LOCKED kept, gain within 0.25 % and gear 8 120 us after lock | lock 14.30 and 18.51 us, gain +0.09 % and -0.21 % at the opening, -0.01 % and -0.11 % at the end |

The bench's standing checks count lock outside LOCKED, a gate opened without
lock, and lock held without amp_ok or with ref_lost. At the end of every
scenario it prints the model's invariant failures of that scenario
(`invariant failures` followed by the counts of invariants 1, 2 and 3), and
the model's totals close the log. A run of all scenarios takes 2 to 4 minutes of CPU.

Yosys (`read_slang rtl/*.sv; synth -top synth_logic`) finishes with no latch.
It maps 6353 cells, of which 742 are flip-flops.
