# C2C: too little gain at the slow corner

## 1. What failed

At the slow corner the two-stage buffer, driven with 0.2 V peak to peak per
side, did not toggle. Its keepers held yp high and yn low. A third inverter
stage made it toggle, but the duty cycle was 36 %.

## 2. Cause

At ss, 1.14 V and 125 C each inverter gains only about 2 at 2 GHz, so the
signal reached the keepers with slow, unequal edges, and small trip-point
differences became large duty errors.

## 3. Fix

The buffer has three gain stages, the middle one light (1.5 um / 3 um) to
unload the input inverter. The bench drives it with the divider's full
swing, 0.4 V differential peak (0.4 V peak to peak on each side), and then
the duty cycle is within 1 % of 50 % at tt, slow and fast. Note that the
buffer needs that swing at the slow corner, so the divider must deliver it.
