# Divider self-oscillation frequency

The first cut (200 Ohm loads, 10 um latch and drive pairs, 30 um clock devices)
divided with 0.8 V in but gave only 0.24 V out and no self-oscillation. The latch
tails sat at 0.25 V, leaving the clock devices in triode, and the latch loop gain
was near 1.

Wider latch pairs restored the gain but put f_SO at 3.2 to 3.9 GHz. Because f_SO
scales with (W_D / W_L) / (R_D C_PAR) (reference, Section 5.2, Equations 19 and 30),
the next cut used a latch pair three times the drive pair and 0.2 um channels to
add drain capacitance. That gave 2.09 GHz at tt, but at the slow corner the cell
no longer self-oscillated, and with little latch gain the output swing followed
the input, so 0.2 V at 4.1 GHz gave under 0.1 V out and failed.

Fix: minimum-length drive and latch pairs for gain, loads raised to about 225 Ohm,
and the latch-side clock device made 34 um against 26 um on the drive side. The
cell now self-oscillates at every corner with about 0.25 V differential peak, at
1.88 GHz (slow), 2.02 GHz (tt) and 2.09 GHz (fast), read from 8 ns runs with no
input.
