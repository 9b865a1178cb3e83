# Lanes: no clock at ss, 1.14 V and -40 C

## 1. What failed

With the lanes driven and loaded as synth_core wires them (corelanes bench,
VCO on transistors with BIAS, AMP_DET and the extracted divider, vtune at
vdd / 2, gate open), the lanes failed at ss, 1.14 V and -40 C in every band
of the output range. Over bands 1 to 5 (3.864 to 4.107 GHz at the VCO) the
pins ran at 22 % to 34 % duty or not at all, with 405 runt and swallowed
pulses, and in bands 3 and 5 no pin reached vdd / 2. The gate's output was
0.38 V differential peak. The enable sweep (12 offsets each way at bands 1
and 5) gave 311 runts and 88 sweep errors. The run was
`signoff sim benches/crossings.toml corelanes --corner slow_cold` on the gate
as it was (the commit that added the bench).

## 2. Cause

OUT_GATE's tail was 40 times the bias current, and the beta-multiplier's
current follows the mobility and the resistor corner. The lanes bench's bias
deck gives 12.9 uA at ss, 1.14 V and -40 C against 19.9 uA at tt, and the
crossing record gives 32.0 uA at ff, 1.14 V and 125 C. The gate's swing fell
with it to 0.38 V, where the C2C's self-biased inverters gain too little at
2 GHz. The sign-off benches feed every bias input from an ideal 20 uA, so they
never saw the bias current of the crossing.

The lanes bench's own steady deck (ideal tank drive at 2.05 GHz) with 12.9 uA
on every bias input showed the same at slow_cold. The output of the C2C's input
inverter swung 0.30 to 1.04 V, its output stage only 0 to 0.84 V, and no pin
toggled.
The short enable sweep of the gateopen bench counted 67 runts (56 of them
swallowed) and 20 late openings.

## 3. Fix

The gate's tail is now set by a loop instead of a mirror. A replica of the
load at an eighth of the current (5.55 kOhm in two halves over an eighth of
the switch, clock device and tail) is held at a drop of 0.55 vdd by a
five-transistor OTA on ib, which compares the replica's midpoint with
0.725 vdd from an rhigh divider. The midpoint sits high enough for the OTA's
NMOS pair at ss and -40 C, where a comparison at the replica's foot would
leave the pair without headroom. The gate's swing then follows vdd and the
ratio of two rppd resistors, not the bias current. The flop-clock pair and
its dummy stay on ib, because the short enable sweep found no late opening
with 12.9 uA on them.

Two drops were tried before. At 0.5 vdd the open gate was clean, but the
first pulse after each opening stayed at 72 % of a half period at slow_cold
(short sweep, lanes decks with 12.9 uA on every bias input), since the C2C's
first inverter then still switched far from the middle of its input. At
0.6 vdd the lanes ran at 51.02 % duty at the slow corner (gate bench), past
the C2C's 50 +- 1 %. At 0.55 vdd both hold.

The first corelanes run on the mended gate counted 3 runts in band 4, 4 ns
after a step of all three band bits, while the tank's swing dipped from 0.63
to 0.52 V for about 6 ns. The sequencer never steps the band with the gate
open, so the bench now lets each band settle for 8 ns before its window.

## 4. Figures

Schematic, divider extracted. corelanes counts 0 lane errors at slow_cold,
fast_hot, slow_fast_rc and fast_slow_rc (make crossings-lanes, commit
3cefc11) and at tt, slow and fast (doc/runs/corelanes_CORNER.txt). At slow_cold the
gate's output is 0.532 V differential peak, the worst lane runs at 49.60 %,
and the narrowest gated pulse of the sweep is 83.9 % of a half period at
band 5 (4.107 GHz), the thinnest margin of the crossings. The gate, gateopen
and iq rows hold at tt, slow and fast (hand runs of signoff sim on commit
3cefc11: lane duty 50.14, 50.80 and 49.87 %, iq error -0.154, -0.310 and
-0.179 deg). Datasheet sections 6 and 6.2 list the rest.
