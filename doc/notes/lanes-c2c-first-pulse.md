# C2C: the AC-coupled bias lost the first pulses after a rest

## 1. What failed

Driven by CML_DIV2 through both gates and counted on all four lanes over 64
enable offsets each way, the buffer with AC coupling, self-biased inverters
and the switched DC path gave 348 runt pulses at slow: 220 short pulses and
128 gated pulses that never reached the pin (gate bench, slow, schematic). The
narrowest pulse was 61 % of a half period. At tt the same run counted none,
with 89 % as the narrowest pulse.

A single buffer pair on a gated trapezoid (0.62 V to 1.02 V through 650 Ohm,
the gate's swing at slow) showed the pattern. At slow the first high pulse of
the I side lasted 326 % of a half period and the next ones 81 %, 112 % and
94 %, so the first low phase was lost and the error decayed over about 1 ns.
At tt the same pulses were 122 %, 82 % and 111 %, and at fast the Ib side
started with 88 %.

## 2. Cause

On the trapezoid at slow, the DC path held the I side's input node at 0.51 V
at rest, whereas the running clock swung it between 0.46 V and 0.76 V. The
resting level sat 50 mV closer to the trip point than the running low level,
and the bias then recovered with the 1.4 ns time constant of the coupling. The
DC path pushes a fixed current into a self-biased inverter, so its offset at
the input depends on the inverter's gain, whereas the coupled swing does not.
Scaling its tail showed that no single size fits every corner: with 120 uA the
first pulses at slow were 117 % and then 67 %, and at tt as short as 61 %, and
with 160 uA the first pulse at tt and fast was swallowed.

## 3. Fix

The input coupling is now DC: each input reaches its inverter through 15 kOhm
bypassed by 120 fF, a 20 uA sink drops the CML common mode to the trip point,
and 100 kOhm sense resistors from both inverter inputs meet at a node that an
OTA holds at the trip point of a shorted copy of the input inverter. A closed
gate holds one input high and the other low, so the common mode, and with it
the loop, does not move while the gate rests, and no charge is stored. The
sense resistors were set to 150 kOhm first, which left the first pulses on the
trapezoid at 90 % to 96 %. At 100 kOhm the divider they form with R1 matches
the capacitive one closely enough that they were 93 % to 99 % at tt, slow and
fast (single pair, before the loop and keeper changes in the ringing and
keeper notes).

In the gate bench (64 offsets each way, schematic) the runt count is now 0 at
tt, slow and fast, and the narrowest pulse is 98.9 % of a half period at tt,
95.8 % at slow and 97.6 % at fast.
