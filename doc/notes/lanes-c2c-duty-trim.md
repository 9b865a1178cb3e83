# C2C: an exact replica left the Ib and Qb lanes high at slow

## 1. What failed

With the common-mode loop referred to an exact copy of the input inverter
(2 um / 4 um), the lanes' duty cycle at 2.05 GHz was 51.10 %, 52.39 %, 50.85 %
and 53.06 % on I, Ib, Q and Qb at slow, and 50.23 % to 51.06 % at tt (gate
bench, steady enable, schematic). The old buffer had given at most 51.44 % at
slow in the same bench.

## 2. Cause

Two parts add up. All four lanes sit high by about 1.8 % at slow and 0.5 % at
tt, of which the driver adds 0.5 % at slow (50.58 % at the I buffer's output
against 51.10 % at the pin). The Ib and Qb lanes sit another 0.6 % to 2.2 %
higher than I and Q because the gate's outputs are not mirror images. Read at
mid-swing, the gate's outn is high for 48.6 % to 48.9 % of the period and its
outp for 49.5 % to 49.9 % (tt and slow), so the buffers with swapped inputs
see slightly different waveforms. A mirror-image copy of the gate's clock pair
on inn made the two outputs equal in mean but moved no lane by more than
0.6 %, so it was not kept.

## 3. Fix

The replica's PMOS is 3 um instead of 4 um, which puts the common mode a
little below the trip point. At 2.05 GHz the lanes then read 49.64 % to
51.40 % at slow, 49.41 % to 50.53 % at tt and 49.38 % to 50.08 % at fast, and
the MMD's buffer and its dummy 49.45 % to 50.81 %. With 3.6 um the worst lane
at slow was 52.42 %.
