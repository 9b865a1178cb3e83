# C2C: the common-mode loop rang at the fast corner

## 1. What failed

The first common-mode loop (20 uA tail, 4 um / 0.5 um input pair, 2 um /
0.5 um mirror, 200 fF on the sink gates) oscillated at the fast corner. In a
30 ns run with the enable held high (gate bench deck, 2.05 GHz, fast,
schematic) the sense node of the MMD's buffer swung between 0.51 V and 0.78 V
with a period of about 7 ns, and that buffer's pulses ranged from 26 % to
165 % of a half period. The lane buffers rang less, with pulses of 75 % to
125 %.

## 2. Cause

By estimate, the OTA's output pole with 200 fF and the pole at the sense node
(50 kOhm against the OTA's input and wiring) both sat near the loop's
crossing, a few hundred MHz, and the loop gain is highest when cold and fast.

## 3. Fix

The sink gates now carry 1 pF and the input pair is 2 um / 1 um with 1 um /
1 um loads, which puts the crossing well below the pole at the sense node. A
20 ns run at fast then settles without ringing, and a trial with a 5 uA tail
settled too but more slowly. A slower wander that remains on the MMD's buffer
in the first 20 ns comes from the divider's own 6 ns bias filter after the
bench's start-up kick, so the bench now runs its steady-enable decks for 20 ns
and reads them from 12 ns.
