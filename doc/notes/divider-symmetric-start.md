# Divider deck never leaves its balanced point

The first transient of CML_DIV2 with a 0.8 V drive gave 9 mV at the outputs. The
clock reaches every latch pair as a common-mode tail current, and the deck is
exactly symmetric, so the differential state never moves off the balanced
operating point that the DC solution finds. In silicon, noise starts it.

Fix: every divider run in the divider bench starts from `.ic v(ip)=1.0 v(in)=0.8`,
and the VCO swing run also kicks the tank. The quadrature error is read from 6 ns
on, because the imbalance takes about 5 ns to leave the I/Q spacing (-0.97 deg
read from 2 ns, -0.22 deg from 6 ns, same design).
