# Divider without self-oscillation at two crossings

At ff, 1.14 V and 125 C with the fast passives (corner fast_hot of make
crossings) the drawn divider still divides, but it no longer self-oscillates
without input. The extracted cell's outputs settle to 10 mV differential peak
in the f_SO run, against 100 mV needed to count as an oscillation. The same
happens with slow transistors and fast passives at 125 C (corner
slow_fast_rc), where 49 mV is left. Both corners are hot with the fast
resistor corner, which lowers the 180 Ohm loads by about 10 %, and the hot
latch pairs lose transconductance, so the latch loop gain at the input's rest
point falls below 1.

## 1. Effect on the rows

The figures below come from the divider bench on the extracted layout
(parasitics c), run by make crossings from commit 0dd9fef, with the tt run of
the same bench for comparison.

| Figure                          | tt     | fast_hot | slow_fast_rc |
|---------------------------------|--------|----------|--------------|
| Worst minimum input, mV         | 23.9   | 74.3     | 49.5         |
| Least VCO swing, mV             | 836    | 755      | 779          |
| sense_ratio (at most 0.5)       | 0.029  | 0.098    | 0.064        |
| Detector trip, mV               | 270    | 364      | 284          |
| detect_ratio (at least 1)       | 11.28  | 4.89     | 5.73         |
| Trip over the least VCO swing   | 0.32   | 0.48     | 0.36         |
| Divider current, mA             | 6.40   | 5.92     | 5.49         |
| Output swing, mV                | 663    | 521      | 489          |
| f_SO, GHz                       | 2.068  | none     | none         |
| Swing without input, mV         | oscillates | 10   | 49           |

Both divider rows hold with a wide margin. The minimum input rises because
the sensitivity curve loses the dip that self-oscillation near 2 GHz gives it,
and it is flat at 68 to 74 mV over 3.9 to 4.1 GHz at fast_hot.

## 2. Judgement

This is not counted as a fault. The divider is always driven by the VCO, and
f_SO matters only through the sensitivity curve and the amplitude detector,
which the two rows cover. A divider that stays still without input cannot
toggle on a weak or dead VCO, so the case that the detector guards against
becomes milder. The detector trips at 0.48 of the least VCO swing or less, so AMP_DET
still asserts on a healthy tank at both corners.

The divider bench used to stop with an error when the f_SO run found no
oscillation. It now prints the swing of that run as fso_swing_mv, with a
comment that fso_ghz was not measured, and ends normally. A self-oscillating
divider prints exactly the figures that it printed before (every figure was
equal at tt on the synthesizer's configuration, before and after the change).
The model bench still needs an f_SO and stops with an error at such a corner,
which is not one that CI runs.

## 3. Tried

A larger latch-side clock device (35 um against 25 um) gave only 89 mV of
self-oscillation at fast_hot and pulled f_SO at tt down to 1.90 GHz, so it was
not kept. Raising the latch gain without lowering f_SO would need a load or
bias change that is checked at every corner again, and no such change is
needed for the rows.
