# Divider current under drive

The clock devices are gate biased without a tail source, so their mean current
grows with the clock amplitude at the gate. With 0.35 pF coupling caps the
divider drew 3.7 mA quiescent and 5.2 to 6.1 mA with the 0.8 V tank swing, over
the 5 mW budget.

Fix: the coupling caps were cut to 7 um x 7 um (about 75 fF). With the clock gates
they form a divider that passes about 43 % of the tank swing (0.17 V of 0.40 V a
side at tt). The driven current fell to 4.6 to 5.0 mA and the output swing to
about 0.5 V differential peak (0.57 V after the later load change for f_SO). The
minimum input at 3.9 and 4.1 GHz stayed at or below 0.1 V, well under half the
swing. The smaller caps also load the tank less.
