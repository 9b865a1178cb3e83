# CP: current mismatch at the compliance edges

The first cut (self-cascode units of 4 um / 0.5 um under 8 um / 0.5 um for NMOS) gave DN
150 uA against UP 166 uA at 0.3 V, a 10 % mismatch, and UP fell at 0.9 V. The NMOS units
were doubled in width with 1 um long top devices, the PMOS bottom widened to 18 um per unit,
and the switches widened to 8 um (PMOS) and 4 um (NMOS). The PMOS output bottom device is
1.4 % narrower than eight units to cancel the error of the NMOS copy that feeds the PMOS
diode. DC sweeps (schematic) then gave a worst mismatch of 3.1 % at tt, 3.7 % at slow over
0.3 V to vdd - 0.3 V and 3.3 % at fast. The self-cascode top devices are wide (384 um for
PMOS), so the cascode nodes carry several hundred fF, which matters for the steering (see
pump-steering-offset.md).
