# OUT_GATE: steering switched in the wrong half period

## 1. What failed

The first gate placed the enable steering pair under the clock pair and
clocked its two TSPC flops from three small inverters behind an AC-coupled
copy of inp. The runt sweep at tt (2.05 GHz, 16 offsets each way) counted
16 runt pulses on the I lane, one at every closing, each about 85 ps wide.

## 2. Cause

The converter's first inverter (0.5 um) gained too little at 2 GHz, so the
flop clock lagged the falling edge of inp by about 240 ps. The steering pair
then switched near the next rising edge. Its complementary CMOS drive also
crossed at mid-rail, where neither switch carried the tail, and outp rose
during that gap.

## 3. Fix

The flop clock now comes from a DC-coupled, mirror-loaded pair (400 uA from
the ib mirror) that drives the second flop directly. The first flop runs on
a buffered copy of that clock. The steering pair sits above the inp half of
the clock pair, so it carries current only while inp is high and may switch
at any time in the low phase. The gate's own differential output then showed
no short pulse at tt or slow, and the sweep at the pins counted none at tt.
The runt pulses left at the slow corner come from the buffers behind the
gate (see the slow-runt note).
