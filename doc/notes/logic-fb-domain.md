# Logic in the clk_fb Domain

## 1. Design

The clk_fb domain is clocked by the rising edge of the DTC output. It holds the
first-order modulator, the DTC code with error feedback, the sign-sign LMS on the
DTC gain, the bang-bang offset servo and the reference watchdog. Every register
changes just after a DTC output edge has passed, so the modulus and the DTC code
are stable for the whole next MMD cycle. The watchdog's toggle flop is the only
register clocked by clk_ref.

The modules are listed below, one per file in `rtl/`.

| Module | Function |
|---|---|
| fb_domain | Top of the domain, reset and control synchronisers |
| frac_modulator | Accumulator, carry line, mod15 and mod17 |
| dtc_coder | Rounded product and first-order error feedback |
| lms_gain | Error-transfer copy, sign alignment, DTC gain register |
| bb_servo | Ones-density counter and BB_TRIM code |
| ref_watchdog | clk_ref toggle, empty-period count, sticky ref_lost |
| sync2 | Two-flop synchroniser |
| reset_sync | Reset asserted at once, released on clk_fb |

Reset is asserted asynchronously and released on the second clk_fb edge after
rst_n rises. An asynchronous assertion is used because clk_fb does not run while
the VCO is off, and mod15 and mod17 must never both be high when it starts. The
first register update comes on the third clk_fb edge after rst_n rises.

## 2. Ports

The ports of fb_domain are given in the following table. The single-bit controls
come from the clk_ref domain and pass through two flops inside fb_domain. The
multi-bit register values are sampled without synchronisation and must be static
while the function that uses them runs.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_fb | input | 1 | DTC output, rising edge active |
| clk_ref | input | 1 | Reference, clocks the watchdog's toggle flop only |
| rst_n | input | 1 | Reset, asynchronous assertion |
| bb | input | 1 | BB_FLOP output, 1 when the reference edge came first (clk_fb late) |
| fraction | input | 16 | F, signed, -26214 to 26214, N = 16 + F / 65536 |
| gain_preset | input | 12 | DTC_GAIN preset, codes per MMD input period, unsigned 8.4 |
| lms_step | input | 4 | LMS step of 2^-lms_step codes per MMD input period |
| trim_preset | input | 7 | BB_TRIM preset |
| lms_en | input | 1 | LMS running |
| servo_en | input | 1 | Offset servo running |
| preset_load | input | 1 | Level, loads both presets while high |
| armed | input | 1 | Watchdog may set ref_lost |
| lost_clear | input | 1 | Level, clears ref_lost while high |
| mod15 | output | 1 | MMD divides by 15 this cycle |
| mod17 | output | 1 | MMD divides by 17 this cycle, never high with mod15 |
| dtc_code | output | 7 | DTC code for the next edge |
| trim_code | output | 7 | BB_TRIM code |
| dtc_gain | output | 12 | Present DTC gain, 8.4, for readback |
| ref_lost | output | 1 | Sticky loss-of-reference flag |

The parameters of fb_domain are given below.

| Parameter | Default | Meaning |
|---|---|---|
| MMD_LATENCY | 0 | 1 when the MMD uses a modulus one cycle after it is loaded |
| BB_LATENCY | 2 | clk_fb edges from an edge to its decision at the second bb flop |
| SERVO_BITS | 8 | Servo counter width, one trim step per 128 net ones or zeros |
| TRIM_ON_FB | 1 | BB_TRIM delays clk_fb on its way to the flop's clock |

## 3. Arithmetic

### 3.1 Modulator

The fraction's 16 bits read as unsigned are F for F >= 0 and 65536 + F for
F < 0, so one 16-bit accumulator serves both ranges. For F >= 0 a carry selects
17 and no carry 16. For F < 0 a carry selects 16 and no carry 15. The mean
modulus is 16 + F / 65536 in both cases.

After k additions MMD edge k leads its ideal time by acc_k / 65536 input
periods. On clk_fb edge k the logic loads the modulus for the cycle that ends at
MMD edge k + 1 and the code that delays that edge. With an MMD that takes its
modulus in the current cycle, the phase lead of the edge being delayed is the
accumulator after this cycle's addition. With MMD_LATENCY = 1 it is the value
before the addition. The accumulator runs two additions ahead of the modulus
(Section 5.1), which changes the pipeline but not this rule.

### 3.2 DTC code

The code is 1 + round(lead x gain) with first-order error feedback. The product
of the 16-bit lead and the 12-bit gain is rounded to 1/16 code and registered.
The kept sixteenths of the previous cycle are added, the whole codes form the
output and the four bits below the LSB are kept. The kept bits start at 8, which
makes the first code a rounded one. The codes therefore add up to the rounded
products exactly, apart from the error still held in the kept bits. Codes 1 to
126 are used for 0 <= lead < 1 with a gain up to 125 codes a period, and the
code saturates at 127 above that.

### 3.3 LMS

The gain register has 8 integer and 16 fractional bits. The DTC takes the top
12 bits. Each enabled cycle it moves by 2^-lms_step codes per period. The gain
moves down when the late flag coincides with a positive filtered residue and up
otherwise.

The residue, centred on zero, is filtered by a fixed copy of a type-II loop's
error transfer before its sign is taken. The copy is a loop of its own with a
proportional path of 2^-3 and an integral path of 2^-7 per reference cycle. It
crosses over at 2.8 MHz with 63 degrees of margin and 0.6 dB of peaking. These
values are a first cut. They have not been fitted to the loop filter's measured
transfer. The filtered sign is delayed by BB_LATENCY + 3 edges so that it meets
the bang-bang decision on the same edge.

### 3.4 Offset servo

A signed counter counts up on a late flag and down otherwise. When it reaches
+127 or -127 it clears and moves BB_TRIM by one code, down for too many ones
with the trim in clk_fb's path (TRIM_ON_FB = 1). A balanced stream leaves the
trim alone, and the trim saturates at 0 and 127.

### 3.5 Watchdog

A toggle flop clocked by clk_ref is brought into clk_fb through two flops. A
clk_fb period without a toggle change is empty. ref_lost sets when a second
consecutive empty period is seen while armed, and stays set until lost_clear.
The count waits two edges after reset, because the toggle runs while clk_fb is
still in reset. With the reference edge a fraction of a period before clk_fb,
ref_lost rises on the fourth clk_fb edge after the first missing reference
edge, which is 3 to 4 periods after it.

The LMS and the servo hold their codes while ref_lost is set.

## 4. Co-simulation

The wrapper `rtl/cosim/loop_cosim.sv` has one input and one output vector.
d_cosim maps the first node in each bracket to the vector's top bit. The bit
order is given in the following table.

| Vector | Bits, top first |
|---|---|
| din[3:0] | clk_fb, clk_ref, bb, rst_n |
| dout[16:0] | mod15, mod17, dtc_code[6:0], trim_code[6:0], ref_lost |

The register values are parameters of the wrapper (FRACTION, GAIN_PRESET,
TRIM_PRESET, LMS_ENABLE, SERVO_ENABLE, LMS_STEP, and ARMED, which defaults to
1). `benches/meas/cosim.py` writes a top with these values into a run folder and
compiles it (`build`), returns the d_cosim instance with its bridges
(`netlist_lines`), and holds the reference arithmetic (`reference`). The bridges
switch at vdd / 2 with 1 ps of delay. The d_cosim delay is 10 ps by default and
the dac_bridge edges are 25 ps.

The demo deck (`python3 benches/meas/cosim.py`, run folder
build/bench/cosim/tt) drives ideal 125 MHz clocks. Its results are given below.

| Figure | Value |
|---|---|
| Modulus sequence at F = 16384 | 16, 16, 16, 17 repeated |
| DTC code sequence at 100.8125 codes a period | 26, 52, 76, 1, 26, 52, 77, 1, 26, 51, 77, 1 |
| Edges compared with the reference arithmetic | 214, no mismatch |
| ref_lost after one missing reference edge | stays low |
| ref_lost after three missing reference edges | set 26.0 ns after the first missing edge, stays set |
| Output crossing after the clk_fb crossing | 28.5 ps |
| ngspice CPU time for 1.76 us | 9 to 13 s |

## 5. Timing Rules

### 5.1 Inside the domain

A pre-layout check was run with the kit's slow Liberty at 1.08 V and 125 C,
X1 cells, an ideal clock and an 8 ns period. The worst setup slack is 0.87 ns
(the LMS integrator and the product register). Before the accumulator was moved
two additions ahead, the path from the accumulator through the multiplier to the
code missed by 1.02 ns. The flow with a clock tree and wires has not been run.

### 5.2 At the boundary

The modulus and the code change one clock-to-output delay after the clk_fb edge
inside the logic. The MMD must take the modulus after that and before its own
next output edge. The DTC must see the new code before the next MMD edge reaches
its input. BB_FLOP's output must change after the first bb flop's hold window
at the same clk_fb edge, so that the decision on edge k is taken at edge k + 1
(BB_LATENCY = 2). A BB_TRIM delay in BB_FLOP's clock path moves its output later
and helps here. If the logic's clock tree is slower than BB_FLOP's clock, the
decision arrives one edge early and BB_LATENCY must be 1.

## 6. Verification

The unit testbenches in `tests/logic/` run under Icarus with `tests/logic/run.sh`
in about 4 s. Their results are given below.

| Testbench | Checks | Result |
|---|---|---|
| tb_modulator | Moduli sum and lead at eight fractions, pair exclusion, sequence at F = 16384 | 40 passed |
| tb_dtc_coder | Long-run mean against rounded products at six gains, code range, saturation, rounding | 14 passed |
| tb_watchdog | One empty period does not trip and two do at three reference phases, latency, sticky flag, clear, disarmed | 20 passed |
| tb_servo | Preset, hold while disabled, direction, balance, both limits, load | 9 passed |
| tb_lms | Outputs known in reset, gain from 20 % high and low to within 1 % at F = 16384, -26214, 655, 256 and -1024, inverted sign diverges | 12 passed |

In tb_lms the loop around the logic is a type-II error transfer with a
proportional path of 0.10 and an integral path of 0.006, not the logic's own
copy. The mean gains over the last 2000 of 20000 edges at lms_step = 6 lie
between 1593.9 and 1601.0 against 1600. The worst, 0.38 % low at F = 655, is
outside the 0.25 % gain error of the budget. Neither the step nor the copy's coefficients have been tuned for it.

`tests/test_cosim.py` checks the reference arithmetic, compares Icarus runs of
the built wrapper with it over 200 edges at F = 16384, -26214 and 655, and
checks the decoding functions. Yosys (`read_slang rtl/*.sv; synth -top
fb_domain`) finishes with no error and no latch. It maps 167 flip-flops and
about 31000 um2 of the kit's cells.

## 7. Since the first loop

Three parts of this domain have changed, and sections 3.3 to 3.5, the
co-simulation figure of the watchdog and the test counts above describe the
first cut. The LMS step now shifts through seven gears from coarse to fine,
which the logic's own description gives with the LMS_STEP register; tb_lms
settles within 0.16 % at every case and tb_lms_gear adds 19 checks. The servo
has a fast mode while the LMS is off, so CALIBRATE can balance the flop in a
few windows. The watchdog counts reference edges in two Gray bits and sets
ref_lost 1.0 to 2.0 clk_fb periods after the first missing edge (tb_watchdog,
27 checks). The notes on the calibrate servo, the watchdog latency and the LMS
gears hold the runs.
