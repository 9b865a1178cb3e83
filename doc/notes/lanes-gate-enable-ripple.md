# OUT_GATE: ripple on the enable switch skewed the outputs

## 1. What failed

With the second TSPC flop driving the enable switch directly, the gated
outputs were asymmetric. At tt and 2.05 GHz the two buffers behind the gate
gave 48.1 % (c2c on outp, outn) and 50.7 % (c2c on outn, outp), although the
same buffers on the bare source gave 49.5 % each.

## 2. Cause

The TSPC output floats while its clock is low, and the enable switch's gate
capacitance couples the switching source node back onto it. The gate voltage
rippled at the clock rate, which modulated the inp half only. Tying that
gate to vdd in a trial removed the skew (49.7 % and 49.6 %). A weak keeper
on the flop output did not.

## 3. Fix

Static inverters (2 um / 4 um) now drive both steering gates from the flop.
The logic inversion moved ahead of the first flop, so only one inverter was
added to the critical path. The skew fell to 49.9 % and 49.7 %.
