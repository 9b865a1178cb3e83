# Real-Number Model

## 1. Design

The model stands in for the analog core of abbey_lc_quadrature_synth around the
real logic. Each analog block is one SystemVerilog module that follows its
equation, and synth_model joins them with the ports of synth_core.
ip_model joins synth_model (instance `analog`) with synth_logic (instance
`logic_top`) under the IP's ports. The VCO makes real edges at its own
frequency, each half period set by vtune at its start, so the divider, the gate
and the invariant checks see true edge times. Time resolution is 1 fs, and
edge times are kept as reals so that rounding never accumulates. The model
adds no noise.

Parameters are read at time 0 from the file given by `+model_params=FILE`.
Each line is a name followed by numbers in SI units, and `#` starts a comment.
A missing name keeps its default, which is the typical corner's design value
below. An unknown name, a missing value or an unreadable number stops the run
through `$fatal`, so vvp exits non-zero. The parameters are listed below.

| Name | Values | Default |
|---|---|---|
| vdd | supply, V | 1.2 |
| vco_band0 ... vco_band7 | pairs of vtune (V) and VCO frequency (Hz), rising | 5 points at 0.30 to 0.90 V, 47 MHz band step, 247 MHz/V at mid window, band 5 at 4.054 GHz at 0.6 V |
| vco_amplitude | differential peak swing, V | 0.80 |
| vco_start | amplitude settling after the VCO starts, s | 40e-9 |
| vco_tau | envelope time constant of a running tank, s | 0.864e-9 (2 Q / omega at Q = 11 and 4.054 GHz) |
| div_sense | pairs of VCO frequency (Hz) and CML_DIV2's minimum input (V) | 0.0176 V flat over 3.9 to 4.1 GHz |
| div_fso | CML_DIV2 self-oscillation at its output, Hz | 2.02e9 |
| amp_trip | AMP_DET trip level, V | 0.352 |
| amp_release | AMP_DET release after the envelope crosses amp_trip, s | 1.2e-9 |
| ref_rx_delay | REF_RX delay, s | 148e-12 |
| mmd_delay | MMD clock-to-output, s | 120e-12 |
| dtc_delay | 128 delays at codes 0 to 127, s | 150 ps + 8.15 ps per code |
| trim_delay | 128 delays at codes 0 to 127, s | 50 ps + 1.0315 ps per code |
| bb_offset | BB_FLOP's 50 % point at trim code 0 minus the pump's zero-charge skew, s | 112e-12 |
| pfd_overlap | PFD reset overlap, s | 449e-12 |
| pump_up, pump_dn | pump currents, A | 164.5e-6, 163.5e-6 |
| release_step | vtune step when the freeze is released, V | 2e-3 |
| preset_tau | time constant of the preset pull to vdd/2, s | 5e-9 |
| lf_c1, lf_r, lf_c2 | filter, F, ohm, F | 26.3e-12, 10.9e3, 2.2e-12 |
| vt_low_threshold, vt_high_threshold | VT_WIN, V | 0.345, 0.851 |
| pw_threshold | PW_DET flag width of a lone UP or DN pulse, s | 223e-12 |
| bias_start | BIAS start-up, s | 50e-9 |

The band table is linear between its points and its end segments are extended
beyond them. vtune is clipped to 0 to vdd for the VCO, and each pump source
stops 50 mV short of its rail. div_sense is linear in frequency with its end
segments extended and never below zero.

The defaults are the figures of the datasheet at tt. The band table is built
from its band step and mid-window gain, and the flat sensitivity curve is the
worst point of the tt divider bench, not a measured curve. bb_offset is the
kit flop's setup time at tt that design review DR-1 quotes, mmd_delay is the
first loop's behavioural value, and release_step is the plan's few
millivolts. vco_start and preset_tau are the model's own and are not
measured, and vco_tau follows from the coil's Q. The model bench replaces
pw_threshold by the pump bench's freeze time on a reference loss and
release_step by its step after 1 us frozen, at its own corner.

## 2. Blocks

The blocks and their equations are listed below. Every block file is named
after the block with `_model` appended (vco_model.sv and so on).

| Block | Behaviour |
|---|---|
| BIAS | Ready bias_start after en_bias rises, if en_bias stays high |
| REF_RX | clk_ref is ref_in delayed by ref_rx_delay |
| VCO | Runs while en_vco and the bias are up, at the band table's frequency for vtune. The amplitude reaches vco_amplitude vco_start after the start, and a running tank follows a new amplitude as A(t) = A1 + (A0 - A1) exp(-t / vco_tau) |
| CML_DIV2 | Follows the VCO (I on its rising edge, Q on its falling edge) while the amplitude exceeds div_sense at the VCO frequency, and otherwise runs on its own at div_fso |
| AMP_DET | amp_ok rises as soon as the amplitude exceeds amp_trip and falls amp_release after it drops below |
| OUT_GATE | Per lane, gate_en passes two flops on the falling edge of the lane's own phase, and the lane is the phase AND the second flop |
| MMD | Counts the I phase. The modulus (15, 16 or 17) is taken at the output edge for the following cycle, and the output is high for two input periods, mmd_delay late |
| DTC | The rising edge is delayed by dtc_delay at the code held at the input edge, the falling edge by the code-0 delay |
| PFD | Tri-state. Both flops reset pfd_overlap after both are set |
| PW_DET | wide is set when UP has stayed high without DN, or DN without UP, for pw_threshold, and held until pw_clear. The PFD's reset overlap never sets it |
| CP | UP and DN currents into vtune, none while frozen or without bias. Freeze with preset pulls both capacitors to vdd/2, and each release adds release_step to vtune |
| LF | C2 from vtune to ground beside R in series with C1, solved exactly for a constant current between events |
| VT_WIN | vt_low below vt_low_threshold, vt_high above vt_high_threshold |
| BB_TRIM, BB_FLOP | clk_fb passes trim_delay at trim_code and clk_ref trim_delay at code 0. bb is 1 (clk_fb late) when the trimmed clk_fb lags the trimmed clk_ref by more than the zero-charge skew plus bb_offset |

The zero-charge skew is the clk_fb lead at which the pump delivers no net charge
for the given overlap and currents. The MMD has no align input, as the
transistor MMD has none: its count runs on from wherever it stands, so ACQUIRE
starts the loop at whatever phase clk_fb has against clk_ref, and the logic's
align output is left unconnected.

## 3. Hooks and Inner Variables

A bench may read the inner variables below hierarchically, for example
`dut.analog.vtune` under ip_model.

| Variable | Unit | Meaning |
|---|---|---|
| vtune | V | loop filter output |
| settled | V | charge on both capacitors over their sum (vtune once R has settled) |
| frequency | Hz | VCO frequency |
| amplitude | V | VCO differential peak swing |
| sense | V | CML_DIV2 minimum input at the present frequency |
| tracking | bit | CML_DIV2 follows the VCO |
| phase_error | s | clk_fb minus clk_ref of the last edge pair at the PFD |
| ref_edge | s | clk_ref edge time of that pair |
| vco.cycles_at(t) | cycles | VCO cycles since the first edge at time t (ps) |

A scenario may use the hooks below.

| Hook | Effect |
|---|---|
| analog.collapse_amplitude(scale) | VCO amplitude becomes scale times vco_amplitude (0.01 puts it under the divider's sensitivity, which then runs at div_fso) |
| analog.shift_bands(hertz) | adds hertz to every band, so the target can be put outside the bank |
| analog.stick_bb(value) | 0 or 1 sticks bb, so the LMS and servo cannot converge, and -1 frees it |
| analog.set_vtune(volts) | sets both filter capacitors to volts |
| analog.n_value | N = 16 + F / 65536 for the locked period of invariant 1 |
| analog.lock_known, analog.lock_flag, analog.gain_known, analog.gain_value | the IP's lock flag and live DTC gain for the invariants, set by ip_model |
| source.origin, source.running | testbench reference phase (ps) and on/off |

## 4. Invariants

The model checks the specification's three invariants and counts every
failure. At the end of every run it prints `invariant_failures = N` and then
`invariant_1_failures`, `invariant_2_failures` and `invariant_3_failures`.
The checks are listed below.

| Invariant | Check |
|---|---|
| 1 | No high or low lane pulse is shorter than 80 % of the locked half period, and no period between consecutive rising edges differs from the locked period by more than 0.1 %. At each rising lane edge CML_DIV2 tracks the VCO, the last PFD phase error is under 50 ps and vtune lies inside VT_WIN |
| 2 | A reference edge counts as missing 1.5 periods after the last one. The pump must be frozen 2.5 clk_fb periods after the missing edge. From then until the freeze is released, settled must stay within 5 mV of its value at that time, vtune must too once five R-C2 time constants have passed, trim_code and the DTC gain must not change and lock must stay low |
| 3 | lock never rises while CML_DIV2 runs on its own, and falls within amp_release plus 1 ns of a collapse |

The locked period is the reference period over 16 cycles divided by N. N is
n_value when it is set, and otherwise the mean modulus over the last 256
clk_fb cycles. ip_model sets n_value from the fraction in the clk_fb domain
each time the gate opens, because a reset or a stop clears the fraction at
once while the gate flops still pass the last edges of the old lock. The
testbenches set it from their own fraction. The hold of invariant 2 ends at
the release of the freeze and not at lock, because ACQUIRE and CALIBRATE run
the pump, servo and LMS by design. Under ip_model it also ends when the logic
loads presets for a new start from IDLE or FAULT (preset_load rising), since
new codes written by the user are no holdover. The way from HOLD back to
ACQUIRE never loads presets. vtune itself is excused for five R-C2 time
constants (110 ns at tt) because the charge of the last pump pulse before the
freeze still moves from C2 to C1 through R. The lock flag and the live DTC gain
are known only under ip_model. Without them the lock and gain parts are not
checked.

A reference lost in LOCKED moves vtune while DN is on alone, until PW_DET
freezes the pump, so the lane periods before the gate closes grow with
pw_threshold. At about 220 ps they stay within the 0.1 % of design review
DR-4. An amplitude collapse decays with vco_tau, and AMP_DET must release
within about 1.4 ns of the trip so that the gate closes before CML_DIV2 lets
go of the VCO.

## 5. Testbenches

Every command below is run from the repository root after
`mkdir -p build/model`, and every top stops by itself at a simulated-time
limit. sources.f lists the model's files in compile order, the parameter
package first. The tops are listed below.

| Top | Content |
|---|---|
| settle_tb | synth_model with fb_domain (LMS and servo off), started near lock as the transistor settling deck |
| coldstart_tb | ip_model from reset, with the writes a user makes |
| spur_tb | synth_model with fb_domain, LMS and servo running, output phase record |
| invariant_tb | synth_model with fb_domain, known cases for the invariant checks |
| bb_tb | BB_TRIM and BB_FLOP alone, decisions either side of the decision point |

### 5.1 Settling run

```
iverilog -g2012 -o build/model/settle.vvp -s settle_tb -c model/sources.f rtl/*.sv model/settle_tb.sv
vvp -n build/model/settle.vvp +model_params=FILE +fraction=16384 +band=5 +vtune=0.633 +gain=967 +trim=64 +lead=100e-12 +release=250e-9 +stop=1.35e-6
```

The pump stays frozen while the oscillator starts. At the release time less
2.5 reference periods the reference is moved so that its edges at the PFD lead
the next clk_fb edges by the phase lead, and the pump is released 2.5 reference
periods after the last clk_fb edge before that. The plusargs are listed below.

| Plusarg | Unit | Default |
|---|---|---|
| fraction | F | 16384 |
| band | code | 5 |
| vtune | V | 0.633 |
| gain | DTC_GAIN, sixteenths of a code | 967 |
| trim | code | 64 |
| lead | s | 100e-12 |
| release | s, at least 144e-9 | 250e-9 |
| stop | s | release + 1.1e-6 |

The output lines are listed below.

| Line | Meaning |
|---|---|
| `# release T` | time of the release, s |
| `cycle T E V` | one per PFD edge pair: reference edge time (s), clk_fb minus clk_ref (s, positive when clk_fb is late), vtune at the reference edge (V) |

### 5.2 Cold start

```
iverilog -g2012 -o build/model/coldstart.vvp -s coldstart_tb -c model/sources.f rtl/*.sv model/coldstart_tb.sv
vvp -n build/model/coldstart.vvp +model_params=FILE +fraction=16384 +phase=0 +stop=40e-6
```

rst_n is released at 100 ns, and the logic leaves reset two reference edges
later. The testbench then writes FRACTION, DTC_GAIN, LMS_STEP and BAND where
given, reads each back (a mismatch stops the run with an error) and writes
CONTROL = 0x0001, a cold start with band search. It prints
`lock_time = T`, the time from the release of rst_n to the first rise of
lock in seconds, and a comment line with the band, vtune and VCO frequency at
that moment. It then runs for the hold time and prints `lock_drops = N`, the
falls of lock in that time. When lock does not come by the stop time it
prints `coldstart_tb: FAIL no lock within T s of reset release` and no
lock_time line. With loss_at the reference is stopped once after lock and
restarted loss_for later, and `relock_time = T` gives the time from the
restart to the next rise of lock. The stop time must then cover the outage
and the relock. The plusargs are listed below.

| Plusarg | Unit | Default |
|---|---|---|
| fraction | F | 16384 |
| gain | DTC_GAIN written before the start | reset value |
| step | LMS_STEP written before the start | reset value |
| band | BAND.band written before the start (trim preset 64) | reset value |
| phase | reference origin, s | 0 |
| stop | s | 40e-6 |
| hold | s after lock | 2e-6 |
| loss_at | s after lock at which the reference stops, none when negative | -1 |
| loss_for | s the reference stays off | 10e-6 |

### 5.3 Fractional spur

```
iverilog -g2012 -o build/model/spur.vvp -s spur_tb -c model/sources.f rtl/*.sv model/spur_tb.sv
vvp -n build/model/spur.vvp +model_params=FILE +fraction=256 +settle=20e-6 +cycles=2048
```

The band and vtune are solved from the band table for 2 N f_ref, the band
being the one whose vtune lies nearest the middle of VT_WIN. The DTC gain is
preset from the end points of dtc_delay and the trim from bb_offset unless
given. The reference is put on the clk_fb edges, the pump is released, the
LMS and the servo run from the start, and after the settle time one line is
printed per reference cycle. The dtc_gain_end of a first run can be given as
the gain of a second, so that the record starts from a calibrated gain. The
plusargs are listed below.

| Plusarg | Unit | Default |
|---|---|---|
| fraction | F | 16384 |
| band, vtune | code, V | from the table |
| gain | sixteenths of a code | from dtc_delay |
| trim | code | from bb_offset |
| step | LMS_STEP | 6, the register's reset value |
| settle | s after the release | 20e-6 |
| cycles | reference cycles recorded | 2048 |

The output lines are listed below.

| Line | Meaning |
|---|---|
| `# record from T dtc_gain G trim C` | start of the record, gain in sixteenths |
| `phase K E` | reference cycle K from 0, output phase against an ideal clock at N f_ref, in seconds of the output clock, positive when the output leads, zero at K = 0 |
| `dtc_gain_end = G`, `trim_end = C` | codes at the end of the record |

The watchdog is left unarmed because the reference never stops in this run.
With the reset LMS_STEP of 6 the gain wanders at F = +-64 and the spur there
exceeds -40 dBc even with a linear DTC, while 8 holds it near -51 dBc, so the
step should be given explicitly.

E still holds any frequency offset as a slope, which the analysis removes with
a straight-line fit before the FFT. A line of peak phase amplitude E (s) at
output frequency f_out is 20 log10(pi E f_out) dBc. F = 64 needs 1024 cycles
for one residue period, so 2048 cycles hold two.

### 5.4 Model checks

```
python3 model/check_model.py
```

The script builds settle_tb, invariant_tb, bb_tb and coldstart_tb into build/model (or
`$MODEL_BUILD`), runs the checks below and exits non-zero when any fails or
cannot run. A run takes about 12 s of CPU.

| Check | Passes when |
|---|---|
| loop budget | the open loop at F = 0 from the default parameters crosses over at 1.8 to 2.2 MHz with 52 to 60 degrees of margin, the PFD's half-period delay included |
| step response | settle_tb at F = 0 from a 100 ps lead stays within 10 % of the start error of a sampled linear third-order loop with the same values, cycle by cycle for 1.1 us, with no invariant failure |
| doubled pump | the same comparison with both pump currents doubled (tests/cases/model_pump_double.txt) misses by more than 10 % |
| bang-bang decision | bb_tb puts the flop's decision point at 109.254 ps at trim code 0 and 43.238 ps at code 64 (the typical defaults), and the flop reads 1 half a picosecond past each point and 0 half a picosecond short of it |
| bad parameter files | a garbled number, an unknown name and a missing file each stop the model with an error and a non-zero exit |
| invariant cases | clean counts no failure, early_gate fails invariants 1 and 3, collapse fails 3, collapse_drop fails nothing, loss_frozen does not fail 2 and loss_open fails 2. An unknown case stops the testbench |
| cold start | ip_model with synth_logic locks within 20 us of reset at F = 16384 and F = -26214, with no invariant failure and no drop of lock in the 2 us after |

The invariant cases are selected with `+case=NAME` on invariant_tb.

```
iverilog -g2012 -o build/model/invariant.vvp -s invariant_tb -c model/sources.f rtl/*.sv model/invariant_tb.sv
vvp -n build/model/invariant.vvp +case=loss_frozen
```

## 6. Stand-in Logic

model_standin_logic has the ports of synth_logic and a fixed sequence
without band search, lock monitor or exit from HOLD. It served to try the
model before the logic existed, and ip_model uses it only when compiled with
`-DMODEL_STANDIN_LOGIC`.
