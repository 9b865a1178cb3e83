# Loop: DTC and BB_TRIM codes reversed in the transistor deck

The first ten-cycle runs of the whole transistor deck never came near lock.
clk_fb periods alternated between about 7.3 ns and 8.8 ns, and the phase error
jumped by 400 to 800 ps from cycle to cycle at every corner. The d_cosim output
vector lists the code bits from bit 6 down, while synth_core's ports run from
bit 0 up, and the deck passed the vector's node names to the ports in vector
order, so the DTC and BB_TRIM saw their codes bit-reversed. The settling deck
names its nodes explicitly and was not affected.

Two things let the fault through the bench: the ten-cycle judgement counted
output cycles over the whole run, which the reversed codes do not change, and
its correction test compared only the first and last error.

Fix: the deck passes the code nodes in port order. The ten-cycle judgement
now also requires every phase error to stay within 200 ps of lock, which a
wrong modulus or code breaks at once, and a test pins the port order.
