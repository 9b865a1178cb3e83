# Model: locked period taken from moduli before lock

The first clean invariant case (invariant_tb, lock and gate set 1.25 us after
the pump's release at F = 16384) counted 1775 invariant 1 failures, every one
a gated period of 492.31 ps against a locked period of 492.85 ps. The check
took N from the mean modulus over the last 1024 clk_fb cycles, and after
1.5 us that window still held the moduli of 16 from the cycles before the
modulator left reset, so N read 16.232 instead of 16.25.

Fix: the check takes N = 16 + F / 65536 from the fraction when the testbench
or ip_model gives it (ip_model reads it from the clk_fb domain), and falls
back on the mean over the last 256 cycles otherwise. The clean case then
counted no failure, and the five cases that must fail still did (model,
typical defaults, check_model.py).
