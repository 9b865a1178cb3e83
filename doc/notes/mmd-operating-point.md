# MMD: no DC operating point for the TSPC chain

After the first cell was resized, every MMD deck stopped before the transient
with "Transient op failed, timestep too small", and source stepping failed as
well. The first draft had converged only by chance. In DC every TSPC output
stage whose clock is low floats, and each floating output is the clock of the
next cell, so the operating point has no single solution. A 1 TOhm shunt on
every node (rshunt) did not help.

The mmd bench starts its transient with uic instead. Every node starts at 0 V
with the supplies on, the chain settles within two or three output cycles, and
the bench times its sequence from the fourth out edge of a probe run (ANCHOR).
