# abbey_lc_quadrature_synth

abbey_lc_quadrature_synth is a fractional-N LC PLL in IHP SG13G2 1.2 V CMOS. It
gives the quarter-rate samplers of a four-lane 7.8 to 8.2 Gb/s receiver their
I, Q, Ib and Qb clocks at 1.95 to 2.05 GHz from a 125 MHz reference. A 7-bit
DTC delays the multi-modulus divider's output by the modulator's residue, so
the phase detector sees almost no fractional error, and a sign-sign LMS trims
the DTC's gain from a bang-bang flop beside the PFD.

## 1. Block diagram

Logic blocks are in lower case and analog blocks in capitals.

```
 ref_in -> REF_RX --clk_ref--+----------------------------> PFD ----> CP -> LF --vtune--+--> VT_WIN
                             |                               ^  |        ^ freeze,      |
                             +-> BB_TRIM(0) -> BB_FLOP D     |  +-> PW_DET  preset      v
                                                  ^ CLK      |clk_fb           band -> VCO -> AMP_DET
   clk_fb -> BB_TRIM(trim) -----------------------+          |                          |
   modulator, lms, servo, watchdog (clk_fb) <-- sign         |                          v
        | dtc_code                    modulus                |                       CML_DIV2 (I Q Ib Qb)
        +-------------------> DTC <------- MMD <--- C2C_FB <-+--------------------------+
                                                                                         |
                                               clk_i clk_q clk_ib clk_qb <- DRV <- C2C <- OUT_GATE
```

## 2. Results

Every figure below comes from schematics of kit devices with estimated wire
loads, from the extracted layout of the drawn divider (CML_DIV2, which every
bench simulates) or, where marked, from the real-number model, and names its
bench. All of them come from the sign-off run of .ci/run on a clean clone of
commit b74eaec, which ended in SIGNOFF PASS for the drawn divider's
configuration and SIGNOFF OPEN for the synthesizer's, with every fault
caught. The sign-off table of a run is in build/signoff/NAME/spec/table.md.

| Row (limit) | Worst over tt, slow, fast | Bench | Status |
|---|---|---|---|
| Output low (at most 1.95 GHz) | 1.891 GHz at fast | vco | met |
| Output high (at least 2.05 GHz) | 2.085 GHz at slow | vco | met |
| Band overlap (at least 20 %) | 37.3 % at slow | vco | met |
| Divider sensitivity over swing (at most 0.5) | 0.120 at slow | divider, extracted | met |
| Detector trip over divider minimum (at least 1) | 2.98 at slow | divider, extracted | met |
| Reference spur (at most -42 dBc) | -69.1 dBc at slow | pump, with the VCO gain at the lock point | met |
| DTC span (at least 600 ps) | 648 ps at fast | dtc | met |
| Gate runt pulses (0) | 0 over 64 enable offsets each way, divider-driven | gate | met |
| Gate sweep holds (0 lanes not at rest or not open in time, project row) | 0 lanes not at rest and 0 late openings at every corner, offsets within 1.58 % of a period | gate, clean-clone run of .ci/run on commit 4cf5fb0 | met |
| vtune step on a reference loss (at most 50 mV, project row) | 15.3 mV at slow | pump | met |
| vtune step at a release after 1 us frozen (within 5 mV, project row) | 0.78 mV at slow | pump | met |
| Lock at every corner (locked) | 1 at tt, slow and fast: settling runs within 12.4 ps over their last 25 cycles; ten transistor cycles with every MMD count exact, every correction of the right sign and at most 131.7 ps | loop | met |
| Power at tt (at most 90 mW) | 25.1 mW, transistors only (the logic is not in ngspice; the flow gives it 22.4 mW at slow and 34.3 mW at fast with both clocks at 125 MHz) | loop, ten transistor cycles | met |
| Model agreement (at most 20 %) | 27.3 % at tt, 43.7 % at slow, 20.9 % at fast (settling runs alone 6.6 to 11.7 %) | loop | unmet, pending |
| Lock time (at most 20 us) | 15.4 us at fast (model) | model | met |
| Fractional spur (at most -40 dBc) | -44.7 dBc at slow (F = -64) (model) | model | met |
| Invariants (0) | 0 at tt, 30 at slow, 0 at fast, all of invariant 1 after a reference loss in LOCKED (model) | model | unmet, pending |
| Logic bench (0 failures) and reset test (0 unknown outputs) | 0 and 0 | logic | met |
| Quadrature of the divider alone (within 2 deg, 3 sigma of 30 samples at tt) | -1.51 to +0.94 deg | quadrature, extracted, signoff/cml_div2.toml | met |
| I/Q error at the pins, corners (within 2 deg) | -0.119 deg at tt, -0.246 at slow, -0.142 at fast | iq, extracted divider | met |
| I/Q error at the pins under mismatch (within 2 deg, 3 sigma of 30 samples at tt) | -21.48 to +20.53 deg (sigma 7.00 deg), set by the delay mismatch of the C2C and the gate chain | iq, extracted divider | unmet, pending |
| Logic setup slack (at least 0 ns) | +0.543 ns at slow (fast +2.921), after routing, 5 % derate | flow, clean-clone run of .ci/run on commit 4cf5fb0 | met |
| Logic hold slack (at least 0 ns) | +0.100 ns at fast (slow +0.244) | flow, same run | met |
| Logic routing violations (0) | 0 | flow, same run | met |
| Jitter | not measured | budget not built | pending |

The whole transistor loop, every block on transistors with the logic in
d_cosim, costs about 9 s of CPU per simulated ns. Its 1.1 us run of record at
tt (`make loop`, commit d72771c, doc/runs/loop_full_tt.txt) locked with every
MMD count exact and 10.73 ps of error at the end, in 9142 s of CPU. Sign-off
uses the two runs that the specification allows in its place, at every
corner: a settling run of 1.1 us with the oscillator and dividers behavioural
and fitted to the vco bench at that corner (DTC, PFD, pump, filter, bang-bang
detector, reference receiver and bias on transistors), and ten reference
cycles of one whole transistor deck, which powers up with the pump frozen at
the fit's preset, is preset to its own lock point at the end of the frozen
window, and is released 100 ps from lock. The ten cycles
must count every MMD cycle exactly against its commanded modulus, move the
filter's charge the right way in every cycle with an error over 5 ps, and stay
within 200 ps. The loop bench then runs the model on the settling run's start
and prints its worst cycle-by-cycle difference from both runs as a share of
the start error.

The clean-clone run of .ci/run on commit 4cf5fb0 took 112 minutes on this
machine's eight cores, against 60 minutes in the aim and 120 in CI. The
divider's configuration took 6 minutes, the synthesizer's benches 86 and its
faults 21. Its benches and faults used 40726 s of CPU (the gate fault's run at slow printed none). The CPU and wall time
of every bench and fault run of that run are listed below, from doc/runs/cpu.txt
(`make cpu-table RUN=FOLDER`), with each run's wall time over its time-out.

| Bench | CPU at tt / slow / fast, s | Wall at tt / slow / fast, s | Time-out, s | Worst wall over time-out |
|---|---|---|---|---|
| loop | 3779 / 4008 / 4296 | 3579 / 3773 / 3871 | 5400 | 0.72 |
| model | 2277 / 2369 / 2296 | 1515 / 1534 / 1500 | 3600 | 0.43 |
| flow (no corners) | 1644 | 1528 | 6000 | 0.25 |
| gate | 818 / 809 / 828 | 532 / 527 / 572 | 1800 | 0.32 |
| pump | 549 / 733 / 536 | 622 / 707 / 617 | 1800 | 0.39 |
| vco | 507 / 488 / 512 | 340 / 325 / 362 | 1800 | 0.20 |
| mmd | 492 / 465 / 458 | 626 / 484 / 311 | 1800 | 0.35 |
| dtc | 413 / 406 / 404 | 529 / 547 / 545 | 1800 | 0.30 |
| divider | 310 / 314 / 319 | 399 / 436 / 424 | 1800 | 0.24 |
| iq, corners | 119 / 115 / 120 | 132 / 138 / 168 | 1800 | 0.09 |
| iq, 30 samples at tt | 2884 in all | at most 148 each | 1800 | 0.08 |
| logic (no corners) | 112 | 225 | 1800 | 0.12 |
| Fault vco_band_bit_order (vco bench) | 834 / 816 / 714 | 735 / 745 / 372 | 1800 | 0.41 |
| Fault pump_latch_no_hold (pump bench) | 798 / 1035 / 654 | 823 / 872 / 412 | 1800 | 0.48 |
| Fault gate_clock_wrong_phase (gate bench) | 1218 / not printed / 1112 | 743 / not printed / 400 | 1800 | 0.41 |
| Fault logic_lock_without_amp (logic bench) | 165 | 298 | 1800 | 0.17 |

The loop bench alone exceeds a third of its time-out, because its whole
transistor deck (2710 s of CPU at tt in that run) cannot be split, and it
starts about 20 minutes into the synthesizer's run. In that run the gate
fault's bench at slow stopped with an error, because the wrong-phase gate
left lanes toggling into the next opening and counted no runt, so the fault
was not judged caught and the run ended in SIGNOFF FAIL. The gate bench now
prints sweep_errors, which the project row gate_sweep and the fault judge,
and leaves out a runt count of zero that its sweep cannot show. Since that
run every bench except the loop runs at a lower priority, so that the loop's
deck gets a core of its own on a full machine. Neither change was in a
whole clean-clone run of .ci/run. A faults-only sign-off on a clean clone of
the change gave sweep_errors 9, 130 and 0 at tt, slow and fast for the gate
fault, and was stopped before its verdict. The 60-minute aim stays open (ci_time in
signoff/pending). The cuts and what each saved are in the note on the
sign-off's cost.

![Lock transient at tt](doc/lock_transient_tt.png)

## 3. Use

The project needs the sign-off command `signoff`, which is installed on the
design machines. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failing item is on the open list in
signoff/pending.

Two commands cover the daily work:

| Command | What it does |
|---|---|
| `make bench-loop` | The main job: the loop bench at tt, as sign-off runs it (settling run, ten transistor cycles and the model on the same start, about 45 minutes of CPU) |
| `make flow` | The logic of both clock domains through the kit's OpenROAD flow (flow/), printing slack, routing violations, cells, area and power |
| `make test` | Unit tests, logic unit benches, the model's checks, the divider's GDS (`make layout`), then `signoff run` on every configuration in signoff/ (cml_div2.toml for the drawn divider, synth.toml for the synthesizer), then the open list |

`make loop` runs the whole transistor loop at tt for 1.1 us, about three hours
of CPU, and keeps its output in doc/runs/loop_full_tt.txt. `make bench-vco
CORNER=slow` (or bands, divider, quadrature, iq, dtc, mmd, pump, pwdet, lanes, gateopen,
bbdecision, model)
runs one bench at one corner on the schematics, and `make logic-bench` runs the logic bench around the
model. `make model-check` runs the model's own checks (linear loop, parameter
files, invariant cases, cold starts) in seconds. `LOOP_MODE=behavioural python3 benches/measure.py loop` closes the
loop on behavioural VCO, dividers, DTC and PFD around the real logic in
seconds, and `LOOP_MODE=model make bench-loop` reruns only the model on the
saved transistor runs of the last `make bench-loop`. `make records plots` copies the tt output of the last sign-off run to
doc/runs and redraws the datasheet plots. `make crossings` runs the vco, divider,
dtc, mmd, pump, pwdet, gate and bbdecision benches once at each of the four crossings of
the supply, temperature and passive ranges through `signoff sim
benches/crossings.toml`, two at a time, and records every output, failures
too, in doc/runs/crossings_CORNER.txt (about 85 minutes on two cores).

Tools: ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Yosys with
read_slang, Magic with the kit's tech files, Python 3 with NumPy and pytest,
and the klayout module for the GDS (matplotlib for `make plots`). .ci/run
installs the Python packages and the system packages that it can, and stops
with a message where a design tool is missing.

`make layout` draws the divider into build/gds/cml_div2.gds, `make
layout-plot` redraws doc/cml_div2_layout.png from it, `make area` writes the
area record doc/runs/area.txt, and `make crossings` runs the block benches at
the crossings of the specification's ranges and records them in doc/runs.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit per block; synth_core.sp joins them |
| layout/ | Magic script of the drawn divider and its GDS helpers |
| rtl/ | Synthesisable SystemVerilog of both clock domains (register block, sequencer, lock monitor, modulator, DTC code, LMS, servo, watchdog); rtl/cosim holds the d_cosim wrapper |
| model/ | Real-number SystemVerilog model of the analog blocks, its bench tops and its checks |
| benches/ | measure.py and its package meas/ (common code, deck builders, then one module per bench); logic_bench.sh; behavioural/ holds bench-only models |
| signoff/ | Sign-off configuration, the locked limits and the open list |
| tests/ | Unit tests of the measurement code, Icarus benches of the logic, the logic bench's scenarios, test inputs (cases) and planted faults (faults) |
| doc/ | Datasheet, design review table, plots and design notes |

## 5. Wire loads

Schematic nets carry estimated wire capacitance as plain capacitors named
cw_NET. Each is 0.2 fF per um of estimated route length, and a net local to a
block gets 2 fF plus 0.5 fF per gate that it drives. A route between blocks is
carried by its receiving cell (the tank in amp_det, the divider outputs in
out_gate and c2c), except for clk_fb (100 um), clk_ref (100 um), vtune
(150 um), the MMD's clock and output (40 um each) and the tank route to the
divider (50 um), which synth_core.sp carries from a floorplan estimate. The
divider is drawn, so its own wiring comes from its extraction.
