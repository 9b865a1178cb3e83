# C2C: undefined output and distorted first pulses behind a closed gate

## 1. What failed

The AC-coupled buffer (self-biased input inverters and cross-coupled
keepers) lost its state when the gate held its phase still. With a static
input the DC operating point put both input inverters at their trip point
and the output at 0.64 V, so the driver behind it had no defined level.
When the gate opened again, the first pulses were read against the wrong
bias. The runt sweep counted 34 runt pulses at the fast corner and, once the
input swing was raised, 34 at tt, each the first or second pulse after an
opening (72 % to 78 % of a half period).

## 2. Cause

A coupling capacitor passes no DC level. After a few bias time constants
(about 1.4 ns) the input nodes of both inverters sit at the trip point,
whereas the running clock holds them about 0.13 V below or above it.

## 3. Fix

A DC path now sets the resting input nodes where the running clock's low
and high levels are. An 80 uA tail is steered between the two input nodes
by NMOS switches, and PMOS sources return 40 uA to each node. Through the
23 kOhm bias resistors this clips both inverters and holds the inputs at
0.48 V and 0.75 V at rest, against 0.49 V to 0.75 V while running (tt).

Three details were needed before it worked. The switches' gates take 0.75 of
the input through rhigh dividers, because at the full 1 V common mode the
tail node sat above the low input node and the conducting switch could not
sink. The tail and the return are copies of one reference and the return
passes through replica switches, because a resistor tail and a replica pair
left 5 % to 9 % of mean current, which moved the duty cycle by 2 % to 7 %.
The dividers are 6 kOhm and 18 kOhm, because at 25 kOhm and 75 kOhm the path
lagged the clock's first cycles and produced 8 ps and 37 ps glitches.

The resting output now sits at the rail that the last phase set, and the
runt sweep counted none at tt. The slow corner is not closed (see the
slow-runt note). The PMOS sources are trimmed (8.3 um against
a 16 um diode) so that the duty cycle stays within 1 % of 50 % at tt, slow
and fast.

## Replaced

The AC-coupled C2C described here was replaced by a DC-coupled input with a level shift and a common-mode loop, which gives no runt at tt, slow or fast over 64 enable offsets each way (gate bench, schematic). The note on the C2C first pulse has the change.
