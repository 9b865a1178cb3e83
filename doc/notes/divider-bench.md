# Divider bench method

The divider bench drives CML_DIV2 from a differential sine through 50 Ohm a side
at a 0.9 V common mode. The divider pins drive two OUT_GATE inputs, the C2C for
the MMD on I and its dummy on Q, and 16 fF of route each. A run counts as
dividing when both I and Q toggle at exactly half the input rate between 2 and
4 ns, with every output period and the accumulated phase within 3 % of the ideal
and at least 0.1 V differential peak. The minimum input is found by 7 halvings
of the source amplitude between 0 and 0.8 V, and the amplitude reported is the
one read at the divider pins.

The 2 ns judging window cannot tell a free-running output within about 1 % of
half the input rate from a locked one. Near 2 f_SO the minimum input is very small
anyway, and 20 ns runs at 3.9 and 4.1 GHz confirmed lock at or below the bisected
amplitudes at tt.

The VCO swing is read from one transient of the VCO with its coil, AMP_DET and
CML_DIV2 on the tank, stepping all eight bands at vtune = vdd / 2. The swing at
the band whose frequency is nearest each target is used. The AMP_DET trip level
is read on a 300 ns amplitude ramp at 4 GHz, and the release time from a collapse
to zero within 1 ns. The bias port of every block is fed by an ideal 20 uA source,
so the corner spread of the BIAS block is not included.
