# Divider at the fast, hot, low-supply crossing

The divider bench was run once outside CI at ff, 1.14 V and 125 C. The divider
still divides there (62 mV worst minimum input against a 760 mV swing), and
AMP_DET trips at 343 mV, under half the swing. The cell no longer self-oscillates
without input, so fso_ghz has no value and the bench stops with an error after
the other figures. The kit's fast resistor corner lowers the loads by about 10 %,
and the hot latch pairs lose gain, so the latch loop gain falls below 1.

A larger latch-side clock device (35 um against 25 um) gave only 89 mV of
self-oscillation there and pulled f_SO at tt down to 1.90 GHz, so it was not
kept. The case is listed as open. Raising the latch gain without lowering f_SO
needs a load or bias change checked at all corners again.
