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
commit 30c0815, which ended in SIGNOFF PASS for the drawn divider's
configuration and SIGNOFF OPEN for the synthesizer's, with every fault
caught. The sign-off table of a run is in build/signoff/NAME/spec/table.md.

| Row (limit) | Worst over tt, slow, fast | Bench | Status |
|---|---|---|---|
| Output low (at most 1.95 GHz) | 1.889 GHz at fast | vco | met |
| Output high (at least 2.05 GHz) | 2.083 GHz at slow | vco | met |
| Band overlap (at least 20 %) | 36.8 % at slow | vco | met |
| Divider sensitivity over swing (at most 0.5) | 0.118 at slow | divider, extracted | met |
| Detector trip over divider minimum (at least 1) | 3.89 at slow | divider, extracted | met |
| Detector with the VCO off (amp_ok at most 0.5 of vdd, every sample, project rows) | at most 7.4e-7 of vdd over 60 samples at tt and 20 at slow and fast | vcooff, extracted divider | met |
| Reference spur (at most -42 dBc) | -69.3 dBc at slow | pump, with the VCO gain at the lock point | met |
| DTC span (at least 600 ps) | 648 ps at fast | dtc | met |
| Gate runt pulses (0) | 0 over 64 enable offsets each way, divider-driven | gate | met |
| Gate sweep holds (0 lanes not at rest or not open in time, project row) | 0 lanes not at rest and 0 late openings at every corner, offsets within 1.58 % of a period | gate | met |
| Gate opening, short sweep (0 runts, lanes not at rest or late openings, project row) | 0 over 5 enable offsets each way at every corner | gateopen | met |
| VCO band order (0 adjacent codes out of order, project row) | 0, least step 44 MHz at fast | bands | met |
| vtune step on a reference loss (at most 50 mV, project row) | 15.3 mV at slow | pump | met |
| vtune step at a release after 1 us frozen (within 5 mV, project row) | 0.78 mV at slow | pump | met |
| Lock at every corner (locked) | 1 at tt, slow and fast: settling runs within 13.7 ps over their last 25 cycles; ten transistor cycles with every MMD count exact, every correction of the right sign and at most 165.9 ps | loop | met |
| Power at tt (at most 90 mW) | 26.2 mW, transistors only (the logic is not in ngspice; the flow gives it 22.8 mW at slow and 34.9 mW at fast with both clocks at 125 MHz) | loop, ten transistor cycles | met |
| Model agreement (at most 20 %) | 49.4 % at tt, 31.5 % at slow, 19.2 % at fast (settling runs alone 7.0 to 10.3 %) | loop | unmet, pending |
| Lock time (at most 20 us) | 15.7 us at fast, F = 26214 (model; cold starts from the reset registers at F = 0, +-26214, 3277 and 6554, the model's MMD without align, as the transistor MMD); below \|F\| = 2048 some starts take longer or lock on a gain still far off | model | met; near an integer unmet, pending |
| Lock time near \|F\| = 2048 (at most 20 us at slow and fast, project rows) | 18.60 us at fast, F = -2048 (17.74 and 17.73 us at F = 2048 and 2100; 15.60 to 16.52 us at slow) (model) | model | met |
| Fractional spur (at most -40 dBc) | -44.7 dBc at slow (F = -64) (model) | model | met |
| Invariants (0) | 0 at tt, 26 at slow, 0 at fast, all of invariant 1 after a reference loss in LOCKED (model) | model | unmet, pending |
| Logic bench (0 failures) and reset test (0 unknown outputs) | 0 and 0 | logic | met |
| Quadrature of the divider alone (within 2 deg, 3 sigma of 30 samples at tt) | -1.54 to +1.00 deg | quadrature, extracted, signoff/cml_div2.toml | met |
| I/Q error at the pins, corners (within 2 deg) | -0.154 deg at tt, -0.310 at slow, -0.179 at fast | iq, extracted divider | met |
| I/Q error at the pins under mismatch (within 2 deg, 3 sigma of 30 samples at tt) | -19.51 to +20.38 deg (sigma 6.65 deg), set by the delay mismatch of the C2C and the gate chain | iq, extracted divider | unmet, pending |
| Logic setup slack (at least 0 ns) | +0.327 ns at slow (fast +2.907), after routing, 5 % derate | flow | met |
| Logic hold slack (at least 0 ns) | +0.100 ns at fast (slow +0.254) | flow, same run | met |
| Logic routing violations (0) | 0 | flow, same run | met |
| Jitter (at most 1.5 ps, 10 kHz to 30 MHz) | 1.145 ps at slow (0.716 at tt, 0.650 at fast), an estimate from .noise and the VCO's impulse sensitivity | model | met |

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

The clean-clone run of .ci/run on commit 30c0815, which adds three cold
starts a corner to the model bench (about 5 s of CPU a corner), took 68.9
minutes on this machine's eight cores with nothing else running, past the 60
minutes of the aim and within the 120 of CI. Its benches and faults used
28827 s of CPU. The CPU and wall time of every bench and fault run of that run are listed
below, from doc/runs/cpu.txt (`make cpu-table RUN=FOLDER`), with each run's
wall time over its time-out.

| Bench | CPU at tt / slow / fast, s | Wall at tt / slow / fast, s | Time-out, s | Worst wall over time-out |
|---|---|---|---|---|
| loop | 1712 / 2019 / 1759 | 1213 / 1502 / 1267 | 5400 | 0.28 |
| model | 2315 / 2409 / 2345 | 2032 / 2051 / 2034 | 5400 | 0.38 |
| flow (no corners) | 1539 | 1916 | 6000 | 0.32 |
| gate | 714 / 665 / 719 | 466 / 427 / 953 | 1800 | 0.53 |
| vco | 525 / 494 / 525 | 372 / 342 / 357 | 1800 | 0.21 |
| mmd | 371 / 362 / 394 | 744 / 660 / 675 | 1800 | 0.41 |
| pump | 451 / 592 / 445 | 544 / 611 / 540 | 1800 | 0.34 |
| dtc | 336 / 346 / 320 | 437 / 452 / 417 | 1800 | 0.25 |
| divider | 325 / 306 / 323 | 406 / 395 / 416 | 1800 | 0.23 |
| bands | 98 / 89 / 101 | 98 / 89 / 101 | 1800 | 0.06 |
| gateopen | 72 / 72 / 88 | 189 / 164 / 211 | 1800 | 0.12 |
| pwdet | 5 / 5 / 5 | 45 / 38 / 26 | 1800 | 0.02 |
| iq, corners | 103 / 96 / 119 | 112 / 109 / 172 | 1800 | 0.10 |
| iq, 30 samples at tt | 3098 in all | at most 188 each | 1800 | 0.10 |
| vcooff, 60 samples at tt, 20 at slow and fast | 1132 / 325 / 393 in all | at most 58 each | 1800 | 0.03 |
| logic (no corners) | 96 | 97 | 1800 | 0.05 |
| Fault vco_band_bit_order (bands bench) | 97 / 97 / 103 | 97 / 96 / 103 | 1800 | 0.06 |
| Fault pump_latch_no_hold (pwdet bench) | 6 / 5 / 8 | 6 / 5 / 8 | 1800 | 0.00 |
| Fault gate_clock_wrong_phase (gateopen bench) | 66 / 68 / 64 | 66 / 68 / 64 | 1800 | 0.04 |
| Fault logic_lock_without_amp (logic bench) | 102 | 102 | 1800 | 0.06 |

The run missed the 60-minute aim, and the gate bench at fast passed a third of
its time-out (0.53), so ci_time stays open in signoff/pending. The run of
commit fc177c0 before it, whose benches differ only in the model bench's three
added cold starts and the logic, took 62.1 minutes and 26361 s of CPU, and the
benches whose decks did not change took 13 to 20 % more CPU here (the divider
and dtc benches), so the machine varies by that much from run to run. The synthesizer's benches kept the eight cores
full, so the wall time of the benches that run beside the loop (mmd, gate,
bands, gateopen) is mostly waiting. The cuts and what each saved are in the
notes on the sign-off's cost and on the loop decks' truncation tolerance.

![Lock transient at tt](doc/lock_transient_tt.png)

## 3. Use

The project needs the sign-off command `signoff`, which is installed on the
design machines. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failing item is on the open list in
signoff/pending.

The commands below cover the daily work. `make quick` is the first check of a
fresh clone, and `make bench-loop` is the longer check beside it. Run times are
at tt on this machine.

| Command | What it does | Run time |
|---|---|---|
| `make quick` | Every block measured at tt as the model bench measures it (schematic blocks, extracted divider), the model's parameter file written from them, then one cold start of the model at F = 0 on those blocks, printing the lock transient and the lock time | 7.8 minutes of wall time on four workers, 1661 s of CPU |
| `make bench-loop` | The loop bench at tt, as sign-off runs it (settling run, ten transistor cycles and the model on the same start) | about 30 minutes of CPU |
| `make flow` | The logic of both clock domains through the kit's OpenROAD flow (flow/), printing slack, routing violations, cells, area and power | about 31 minutes |
| `make test` | Unit tests, logic unit benches, the model's checks, the divider's GDS (`make layout`), then `signoff run` on every configuration in signoff/ (cml_div2.toml for the drawn divider, synth.toml for the synthesizer), then the open list | about 60 minutes on eight cores |

`make quick` runs through `signoff sim benches/coldstart.toml`, so that the
divider is its extracted layout as in every sign-off bench, and prints the
bench's output from build/signoff/coldstart/spec/coldstart/tt/command.log. The
output lists the parameter file, then the transient of the model run as about
30 lines from reset release (sequencer state, band, vtune, the VCO's error
against 4 GHz and the PFD's phase error), and ends with the lock time
(lock_us) and the CPU of each part. Every figure in it is the model on blocks
measured in that run, never a transistor loop. In a run at tt the model
locked after 11.33 us in band 4 with vtune at 0.682 V, and its transient is
excerpted below.

| Time, us | State | Band | vtune, V | VCO error, MHz | Phase error, ps |
|---|---|---|---|---|---|
| 2.668 | BAND_SEARCH | 3 | 0.600 | -65.564 | 3609.64 |
| 6.828 | ACQUIRE | 4 | 0.600 | -20.743 | 3926.48 |
| 8.250 | ACQUIRE | 4 | 0.682 | -0.057 | -5.40 |
| 9.252 | CALIBRATE | 4 | 0.682 | 0.001 | -2.01 |
| 11.316 | LOCKED | 4 | 0.682 | 0.001 | -1.99 |

`make loop` runs the whole transistor loop at tt for 1.1 us, about three hours
of CPU, and keeps its output in doc/runs/loop_full_tt.txt. `make bench-vco
CORNER=slow` (or bands, divider, quadrature, iq, vcooff, dtc, mmd, pump, pwdet, lanes, gateopen,
corelanes, bbdecision, model)
runs one bench at one corner on the schematics, and `make logic-bench` runs the logic bench around the
model. `make model-check` runs the model's own checks (linear loop, parameter
files, invariant cases, cold starts) in seconds. `LOOP_MODE=behavioural python3 benches/measure.py loop` closes the
loop on behavioural VCO, dividers, DTC and PFD around the real logic in
seconds, and `LOOP_MODE=model make bench-loop` reruns only the model on the
saved transistor runs of the last `make bench-loop`. `make records plots` copies the tt output of the last sign-off run to
doc/runs and redraws the datasheet plots. `make crossings` runs the vco, divider,
dtc, mmd, pump, pwdet, gate, gateopen, corelanes and bbdecision benches once at each of
the four crossings of the supply, temperature and passive ranges through `signoff sim
benches/crossings.toml`, two at a time (CROSSING_JOBS), and records every output,
failures too, in doc/runs/crossings_CORNER.txt. `make crossings-lanes` runs only the
gate, gateopen and corelanes benches and records them in
doc/runs/crossings_lanes_CORNER.txt. The corelanes bench drives the lanes as synth_core
wires them (BIAS, the VCO and its coil, AMP_DET, the drawn divider with all its
loads, both gates, four C2C and four DRV into 150 fF) through every band with the
gate open and over an enable sweep, and its row core_lanes is judged there, outside CI.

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
