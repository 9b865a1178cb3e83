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

RESULTS_TABLE

## 3. Use

The project needs the sign-off command `signoff`, which is installed on the
design machines. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failing item is on the open list in
signoff/pending.

Two commands cover the daily work:

| Command | What it does |
|---|---|
| `make loop` | The whole transistor loop at tt with the logic in d_cosim (about LOOP_MINUTES minutes of CPU) |
| `make test` | Unit tests, logic benches, then `signoff run signoff/synth.toml` whole, then the open list |

`make bench-vco CORNER=slow` (or dtc, divider, mmd, pump, lanes) runs one block
bench at one corner. `LOOP_MODE=behavioural make loop` closes the loop on
behavioural VCO, dividers, DTC and PFD around the real logic in seconds.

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
cw_NET. Each is 0.2 fF per um of estimated route length; a net local to a block
gets 2 fF plus 0.5 fF per gate that it drives. Nets between blocks carry their
loads in synth_core.sp, from a floorplan estimate of each route (tank 60 um a
side, divider outputs 80 um, clk_fb and clk_ref 100 um, vtune 150 um).
