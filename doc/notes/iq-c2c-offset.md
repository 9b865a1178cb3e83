# C2C: an input pair did not cut the lane mismatch

## 1. What failed

The C2C was given an NMOS input pair, so that each lane is decided at the
differential crossing of the gate's outputs instead of at the trip points of
two single-ended inverters. Its offset at the input is a few mV, yet the lane
mismatch hardly moved, and the buffer lost its first pulses at the slow
corner. The design was not kept, and the C2C of the branch is the
DC-coupled one described in the note on the C2C first pulse.

## 2. Attempts

Every design was first run in a hand-run deck (schematic): an I and an Ib
buffer on one pair of inputs, each input a 0.60 V to 1.15 V trapezoid with
100 ps edges at 2.05 GHz through 650 Ohm with 40 fF, each buffer into DRV and
150 fF. The deck runs 10 ns at a 2 ps step at tt and is read from 5 ns. The
delay is taken from the differential crossing of the inputs to the buffer's
output at vdd / 2, and mismatch comes from the kit's mismatch libraries with
seeds 1 to 8 (or 1 to 16). The deck's inputs cross at 6.8 mV/ps
differential, somewhat slower than the gate's 9 to 10 mV/ps. The delay
spreads of the designs are listed below (sigma with n - 1).

| Design | Delay to the C2C output | Sigma of that delay | Sigma of I to Ib | Seeds |
|---|---|---|---|---|
| DC-coupled level shift and inverters (branch) | 221 ps | 5.1 ps | 6.5 ps | 1 to 8 |
| Pair 16 um / 0.3 um, 200 uA tail, PMOS loads, 2 kOhm to a common-mode node | 315 ps | 5.0 ps | 7.0 ps | 1 to 12 |
| Pair 16 um / 0.3 um, 400 uA tail, 1.2 kOhm loads on a loop-driven top | 261 ps | 3.9 ps | 6.3 ps | 1 to 8 |
| Same, 800 uA and 600 Ohm | 246 ps | 4.1 ps | 6.2 ps | 1 to 16 |
| Same, replica and OTA pair doubled and quadrupled | 243 ps | 3.2 ps | 3.7 ps | 1 to 16 |
| Resistor-loaded pair, then two mirror-loaded pairs of opposite sense | 311 ps | 2.9 ps | 6.8 ps | 1 to 16 |

The 400 uA design (commit 99c35a7 on this branch) and the 800 uA design with
the larger replica (commit 54d11d1) were run in the sign-off benches
(extracted divider, schematic lanes). The figures are listed below.

| Run | Design | Result | Wall time |
|---|---|---|---|
| `signoff sim signoff/synth.toml iq --corner tt --samples 0 -j 1` | 400 uA | error_deg -0.738 deg, Qb to I +0.860 deg | 79 s |
| same | 800 uA | I to Q +0.527, Q to Ib -2.620, Ib to Qb -0.201, Qb to I +2.267 deg | 90 s |
| same, replica PMOS 8 um instead of 6 um | 800 uA | error_deg -2.606 deg, not kept | 79 s |
| `signoff sim signoff/synth.toml iq --corner tt --samples 10 -j 1` | 800 uA | error_deg -11.32 to +13.36 deg, sigma 9.13 deg, 3sigma figure 28.03 deg | 816 s |
| `signoff sim signoff/synth.toml gate --corner tt --samples 0 -j 1` | 800 uA | 0 runt pulses, narrowest pulse 83.6 %, lane duty 49.12 %, C2C_FB duty 49.69 %, edge 28.4 ps | 589 s |
| `signoff sim signoff/synth.toml gate --corner slow --samples 0 -j 1` | 800 uA | 274 runt pulses (40 swallowed), narrowest pulse 15.6 %, lane duty 53.96 %, lane delay 639 ps | 540 s |

The branch's C2C gave a sigma of 7.76 deg over 30 samples in the same bench,
so the pair brought no gain that the samples can show. The gate
bench at slow fails its runt row, and the lane duty cycle is 3 % outside its
limit. The iq bench at slow and fast, the gate bench at fast and the mmd bench
were not run on the pair.

## 3. Cause

Runs of the hand deck with the mismatch switched off (mm_ok=0) in all but
one group of devices split the spread of the 400 uA design and of the
mirror-loaded design as below (seeds 1 to 8, DRV without mismatch).

| Design | Group with mismatch | Sigma of the C2C delay |
|---|---|---|
| 400 uA pair | Input pair and load source | 0.64 ps |
| 400 uA pair | Second-stage inverters on the pair's drains | 3.0 ps |
| 400 uA pair | Common-mode replica, OTA and reference | 2.3 ps |
| Mirror-loaded pairs | Both pairs, mirrors, tails and reference | 3.2 ps |
| Mirror-loaded pairs | Inverters, keepers and output stage | 2.0 ps |
| Branch C2C | Gain stages, keepers and output stage | 1.6 ps |
| Branch C2C | Reference diode alone | 0.65 ps |

The input pair itself moves a lane by well under 1 ps, as its offset
predicts. The rest of the spread is delay, not offset. The buffer takes 220
to 310 ps from the crossing to its output, and every bias current and every
stage's drive sets part of it, so a change of about 1 % in the currents of
one instance moves its lane by 2 to 3 ps. The kit's mismatch gives each
transistor instance a length error of 2 nm that does not shrink with area, and
at 0.13 um that is 1.5 % of drive on its own. With that term removed (the
branch C2C, seeds 1 to 8) the spread fell from 5.1 ps to 2.6 ps, and the
spread that DRV adds to 0.46 ps, against 0.8 to 1.2 ps in the runs with it. Note that a schematic device with several
fingers draws this error once, whereas the extracted netlist has one instance
a finger, as the note on the divider's quadrature under mismatch found.

The pair's drains move at only 3.9 to 5.4 mV/ps in the designs measured,
little more than the deck's inputs (3.4 mV/ps a side),
because the load resistors and the next stage's gates slow them. Any offset
after the pair (the second-stage trip points, the replica and the OTA) is
read against that slope and costs 2 to 3 ps. Why the first pulses after an
opening were lost at slow was not analysed. The gate bench's lane delay
reads 639 ps there, against 356 ps at tt.

DRV was tried with its first stage doubled (14 um / 28 um). In the hand deck
with the C2C's transistors free of mismatch (seeds 1 to 16), the spread that
DRV adds rose from 0.66 ps to 0.79 ps, because the C2C then drives twice the
load and the edge into DRV slows. DRV was left as it is.

The other blocks' share was measured in the iq bench with the branch's C2C
(`signoff sim signoff/synth.toml iq --corner tt --samples 4 -j 2`, extracted
divider, schematic lanes, about 80 s of ngspice CPU a sample), with mm_ok=0
added for that run alone to every transistor of the C2C, and then of the C2C
and DRV. A device without mismatch draws no random number, so a seed
gives a different sample in each case and only the spreads compare. The
error_deg figures are listed below.

| Transistors free of mismatch | Seed 1 | Seed 2 | Seed 3 | Seed 4 |
|---|---|---|---|---|
| None (the 30 samples in the note on the iq bench) | -8.353 deg | +12.678 deg | -4.006 deg | |
| C2C | +3.526 deg | -2.449 deg | +1.961 deg | -4.125 deg |
| C2C and DRV | +5.130 deg | -3.170 deg | -0.771 deg | -3.401 deg |

The sigma of error_deg over the four samples is 3.61 deg without C2C
mismatch and 3.97 deg without C2C and DRV mismatch, against 7.76 deg over
30 samples with it. The runs took 245 s and 235 s of wall time on two cores.
With both lane blocks free of mismatch, the I to Q spacing still reads up to
+5.13 deg, so the divider, the two gates and their bias spread the
quadrature by several degrees on their own. That is more than the 2 deg
found for the gate in the note on the lane mismatch, and it needs its own
analysis.

## 4. Fix

Not made. The lane timing must depend on as little delay as possible after
the differential decision, because roughly 1 % of that delay is spread. A
buffer that meets a lane sigma of 0.3 ps with about 250 ps of delay would
need its currents matched to about 0.1 %, which the kit's models do not
allow at any practical size. Two directions remain. The decision can be
moved to the last stage before the pins, for example by retiming each lane's
rail-to-rail edge in a stage clocked by the differential CML signal, so that
only that stage's delay is spread. Otherwise the spread must be trimmed per
lane, which the specification's untrimmed row does not allow. Because the
blocks ahead of the lanes spread the quadrature by several degrees without
any lane mismatch, the iq_error row cannot be met by the lanes alone.
