# Loop: no DC operating point for the whole deck

The first transistor loop deck stopped before its transient: gmin stepping and
source stepping both failed, and every node read NaN. The deck joins about 720
PSP transistors, kit resistors and the d_cosim bridges, whose outputs are
undefined at time zero.

Fix: the loop deck skips the operating point (uic) and ramps the supply from 0
to vdd in 2 ns, which is also how the IP powers up. The loop filter keeps its
preset through .ic, and the tank gets an unequal start to kick the oscillator.
