# Loop: DTC cancelled the wrong cycle

In the first transistor pre-run clk_fb alternated between 7.47 ns and 8.55 ns
periods instead of holding 8.00 ns. The logic assumed that the MMD uses a new
modulus in the cycle after the clk_fb edge that loads it, while the TSPC MMD
registers its extension bit and applies the modulus one cycle later. The DTC
code therefore cancelled the residue of the neighbouring edge, leaving errors
of one divider-input period.

Fix: MMD_LATENCY is 1 in the clk_fb domain, and the bench models of the
divider latch their modulus at the output edge, as the transistor MMD does.
