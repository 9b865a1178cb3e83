# Quadrature bench method

The quadrature bench (`python3 benches/measure.py quadrature`) measures the I to Q
phase error of CML_DIV2 alone. In signoff/cml_div2.toml it runs on the extracted
layout, and by hand on the schematic. The divider is fed from an equivalent tank and
drives its real next stages: an OUT_GATE on I and one on Q, C2C_FB on I and its dummy
C2C on Q, each output pin with 16 fF of route, as in the divider bench. AMP_DET sits
on the tank and not on a divider output, so it is not part of this bench. OUT_GATE and
C2C are read from circuits/ wherever the cell netlist lacks them.

The current-limited VCO core feeds its tank a fixed fundamental current, so the divider
sees the tank itself. The source is a sine behind half the loss resistance Q w L on
each side, with the coil (1.22 nH, Q of 11) and a capacitor across the pins that
resonate at the drive frequency together with 10 fF of tank route on each pin. The tank
shorts the harmonics of the clock-gate current. The drive is the VCO swing at the band
nearest each frequency, read from hand runs of the divider bench's swing run at each
corner (VCO schematic with CML_DIV2 and AMP_DET on its tank).

| Corner | 3.9 GHz | 4.0 GHz | 4.1 GHz |
|---|---|---|---|
| tt | 833 mV | 855 mV | 881 mV |
| slow | 775 mV | 808 mV | 826 mV |
| fast | 859 mV | 874 mV | 895 mV |

The three frequencies run in one ngspice run, so they share one mismatch sample. Each
run lasts 16 ns at 60 points an input cycle and is judged from 12 ns, where the start-up
has settled (see the note on the error still moving at 6 ns). Both outputs must divide
in that window, and the swing at the pins must lie within 10 % of the drive. The error
is the mean lag of Q's rising zero crossings behind I's, less 90 deg. The figure
error_deg is the per-frequency error of largest magnitude, with its sign. A sample
costs about 50 s of ngspice CPU.

The figures below are from `signoff sim signoff/cml_div2.toml quadrature` on the
extracted layout, without mismatch.

| Corner | 3.9 GHz | 4.0 GHz | 4.1 GHz | error_deg |
|---|---|---|---|---|
| tt | 0.248 deg | 0.267 deg | 0.271 deg | 0.271 deg |
| slow | 0.283 deg | 0.270 deg | 0.257 deg | 0.283 deg |
| fast | 0.212 deg | 0.220 deg | 0.237 deg | 0.237 deg |

With 30 mismatch samples at tt (`--samples 30`, seeds 1 to 30) error_deg has a mean of
-0.056 deg and a sigma of 0.788 deg, so its 3sigma band of -2.42 to +2.31 deg misses
the +-2 deg row. The samples range from -2.02 to +1.03 deg. The three frequencies
agree within 0.2 deg in every sample. Seeds 1, 2 and 3 gave -0.162, -0.384 and
+0.666 deg.
