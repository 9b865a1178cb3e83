# Logic flow: clk_fb setup at the slow corner

The first pass of the logic through the kit's OpenROAD flow (flow/config.mk,
slow and fast corners, 5 % derate, clk_fb at 5.6 ns) missed setup on clk_fb.
The DTC coder's product and the LMS filter's sums each took one carry chain
too many for a 5.6 ns period at the slow corner (1.08 V, 125 C).

Cause: three paths of the clk_fb domain, all of them arithmetic.

| Path | Slack after placement, ns |
|---|---|
| LMS gain through the 16 by 12 multiplier into the coder's product register | -1.27 |
| LMS error-transfer copy, track and integral (subtract, shift, then two adds) | -0.77 |
| Bang-bang sign into the gear and lopsided decisions (add, add, compare) | -0.56 |
| Gear through the step shifter into the fine gain | -0.21 |

Each fix keeps the logic's behaviour at its ports cycle for cycle: the unit
testbenches tb_lms, tb_lms_gear and tb_dtc_coder print the same lines before
and after, and `make logic` passes. The attempts are listed below, with the
worst setup slack of each flow stage (slow corner, the worse of the two).

| Attempt | Change | Placement | Clock tree | Global route | Routed |
|---|---|---|---|---|---|
| 0 | RTL as it was | -1.19 | -1.07 | -1.75 | not run |
| 1 | Coder product registered as two partial products (one per residue byte) and summed in the error-feedback cycle; LMS filter updates written as one sum each; the sign as a third term of the pair sums; lopsided compared without an absolute value | -0.14 | 0.00 | -0.26 | not run |
| 2 | Coder fed from the LMS gain register, without the preset mux of the first clock after reset; core utilisation 40 % and placement density 0.5 in place of 45 % and 0.6 | -0.41 | 0.04 | -0.48 | not run |
| 3 | Utilisation and density back to 45 % and 0.6; abc maps against the slow corner's cells for 5.33 ns (clk_fb less its derate) in place of the typical cells for 5.6 ns | -0.06 | 0.04 | -0.21 | not run |
| 4 | Coder product registered as four partial products (one per residue nibble), with the rounding and the kept sixteenths in the same sum; setup margin of the repairs 0.2 ns in place of 0.05 ns | 0.04 after repair (-0.97 before) | 0.04 | 0.04 | 0.45 setup, 0.078 hold, 0 violations |

In attempts 2 and 3 the worst paths after global routing were the LMS filter's
integral (attempt 2) and the coder's partial products (attempt 3), with the
LMS gear, block count and fine gain within 0.1 ns of them after the clock
tree. The sparser floorplan of attempt 2 lengthened the wires more than it
eased the routing, so it was dropped.

The filter's rewrite rests on the scaled residue being a multiple of 256.
For a shift s of 8 or less, (scaled - track) >>> s equals
(scaled >>> s) + ~(track >>> s), plus 1 when the s bits of track shifted out
are all 0. It holds while the difference stays inside 28 bits, which the
states (within 2^24.1) and the scaled residue (within 2^23) ensure. A check of
300,000 random values at both shifts found no difference.

The coder's feed in attempt 2 skips the preset that lms_gain passes through
until its first clock after reset. The residue is still at its reset value 0
on that clock, so the product, and with it every DTC code, is unchanged.

Runs: attempts 0 to 3 are /tmp/flow/run1 to run4, each `bash flow/run.sh`
with NUM_CORES=2 and each stopped after global routing (run2 after two
detailed-routing passes, at 1172 violations), because its slack there was
already negative. Attempt 4 is the flow bench under `signoff sim`
(/tmp/flow/sim5).

Attempt 4 met every row after routing (flow bench, `signoff sim` run
/tmp/flow/sim5, NUM_CORES=2). Its figures after extraction are given below.

| Figure | slow | fast |
|---|---|---|
| Setup slack, ns | 0.450 | 2.799 |
| Hold slack, ns | 0.236 | 0.078 |
| Power at 125 MHz (both clocks), mW | 22.0 | 33.8 |

The routed logic holds 8446 cells (118923 um2) without fillers, and the
detailed router ended with 0 violations after five passes (2675, 937, 1063, 9
and 0) and two after antenna repair (7 and 0). The run took 3462 s of CPU and
1901 s of wall time on a shared machine.
