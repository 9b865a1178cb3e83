# Pump: fixed dummy node gave a static offset that moved with vtune

The first settling runs of the sign-off loop bench held static offsets of
+11.7 ps at tt, -44.3 ps at slow and -73.5 ps at fast, where the pump bench had
found -2 ps. The pump steered its currents between out and a dummy node held at
vdd/2 by a resistor divider. At the lock points vtune sat 31 mV above the dummy
at tt and 40 and 72 mV below it at slow and fast, so every steering event
shared the sources' drain charge between two different voltages, and the offset
followed that gap. The pump bench held vtune at vdd/2, where the gap is zero.

Fix: a follower of two complementary five-transistor pairs, 20 uA each, drives
the dummy node from out, and the divider only presets out. The follower stays
within 2 mV of out at 0.6 V and within 25 mV at the window's edges (DC sweep,
tt, slow and fast). The pump bench now also finds the zero-charge skew with
vtune at 0.45 V and vdd - 0.45 V and prints the worst as
static_offset_worst_ps: -0.4 ps at vdd/2 and -10.9 ps worst at tt. Doubling the
follower's tails changed its error by under 2 mV, because the error is the
pairs' own systematic offset, so the single tails were kept.
