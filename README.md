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
loads, in the run named beside it; no block is drawn or extracted yet, and the
real-number model is not built. The sign-off table of the last run is in
build/signoff/synth/spec/table.md.

| Row (limit) | Worst over tt, slow, fast | Run | Status |
|---|---|---|---|
| Output low (at most 1.95 GHz) | 1.898 GHz at fast | vco bench, sign-off | met |
| Output high (at least 2.05 GHz) | 2.095 GHz at slow | vco bench, sign-off | met |
| Band overlap (at least 20 %) | 37.1 % at slow | vco bench, sign-off | met |
| Divider sensitivity over swing (at most 0.5) | 0.075 at slow | divider bench, sign-off | met on the schematic; the row is for the extracted layout |
| Detector trip over divider minimum (at least 1) | 4.74 at slow | divider bench, sign-off | met on the schematic |
| Reference spur (at most -42 dBc) | -67.0 dBc at slow | pump bench with the VCO gain at the lock point, sign-off | met |
| DTC span (at least 600 ps) | 648 ps at fast | dtc bench, sign-off | met |
| Gate runt pulses (0) | 11 at slow | gate bench, sign-off | unmet, pending |
| Lock at tt (locked) | 1: settling run worst 12.2 ps over its last 25 cycles, -4.6 ppm; ten transistor cycles count right and correct the right way | loop bench at tt, sign-off | met |
| Lock at every corner | 0 at slow (settling worst 28.1 ps) and fast (ten cycles stray to 263 ps) | loop bench, sign-off | unmet, pending |
| Power at tt (at most 90 mW) | 22.6 mW, transistors only (the logic is not in ngspice) | loop bench, ten transistor cycles at tt | met |
| I/Q error, jitter, fractional spur, lock time, invariants, model agreement, logic rows | not measured | benches not built | pending |

The whole transistor loop, every block on transistors with the logic in
d_cosim, costs about 9 s of CPU per simulated ns, so the 1.1 us run from a
100 ps start takes about three hours of CPU. It is `make loop`, which keeps its
output in doc/runs/loop_full_tt.txt. Its first attempt fed the DTC and BB_TRIM
bit-reversed codes, a wiring fault of the bench deck that is now fixed, and was
stopped. The run of record has not been made yet and stands in
signoff/pending. Sign-off therefore uses the two runs that the specification
allows in its place, at every corner: a settling run of 1.1 us with the
oscillator and dividers behavioural and fitted to the vco bench at that corner
(DTC, PFD, pump, filter, bang-bang detector, reference receiver and bias on
transistors), and ten reference cycles of the whole transistor deck started
100 ps from lock, which must count N output cycles per reference cycle,
correct the phase in the right direction every cycle and stay within 200 ps of
lock. The loop bench takes 27.6 minutes of CPU at tt (both runs and the VCO
fit), and the whole sign-off run about 35 minutes on eight cores.

![Lock transient at tt](doc/lock_transient_tt.png)

## 3. Use

The project needs the sign-off command `signoff`, which is installed on the
design machines. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failing item is on the open list in
signoff/pending.

Two commands cover the daily work:

| Command | What it does |
|---|---|
| `make bench-loop` | The main job: the loop bench at tt, as sign-off runs it (settling run and ten transistor cycles, about 50 minutes of CPU) |
| `make test` | Unit tests, logic benches, then `signoff run signoff/synth.toml` whole, then the open list |

`make loop` runs the whole transistor loop at tt for 1.1 us, about three hours
of CPU, and keeps its output in doc/runs/loop_full_tt.txt. `make bench-vco
CORNER=slow` (or dtc, divider, mmd, pump, lanes) runs one block bench at one
corner. `LOOP_MODE=behavioural python3 benches/measure.py loop` closes the
loop on behavioural VCO, dividers, DTC and PFD around the real logic in
seconds. `make records plots` copies the tt output of the last sign-off run to
doc/runs and redraws the datasheet plots.

Tools: ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Yosys with
read_slang, Python 3 with NumPy and pytest (matplotlib for `make plots`).
.ci/run installs what is missing.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit per block; synth_core.sp joins them |
| rtl/ | Synthesisable SystemVerilog of the clk_fb domain; rtl/cosim holds the d_cosim wrapper |
| benches/ | measure.py and its package meas/, one module per bench; behavioural/ holds bench-only models |
| signoff/ | Sign-off configuration, the locked limits and the open list |
| tests/ | Unit tests of the measurement code and Icarus benches of the logic |
| doc/ | Datasheet, design review table, plots and design notes |

## 5. Wire loads

Schematic nets carry estimated wire capacitance as plain capacitors named
cw_NET. Each is 0.2 fF per um of estimated route length, and a net local to a
block gets 2 fF plus 0.5 fF per gate that it drives. A route between blocks is
carried by its receiving cell (the tank in cml_div2 and amp_det, the divider
outputs in out_gate and c2c), except for clk_fb (100 um), clk_ref (100 um),
vtune (150 um) and the MMD's clock and output (40 um each), which synth_core.sp
carries from a floorplan estimate.
