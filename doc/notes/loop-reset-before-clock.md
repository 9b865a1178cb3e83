# Loop: logic stayed unknown after reset

The first behavioural loop ran with every modulus and DTC code unknown, and the
divider stopped counting. rst_n rose at 2 ns, before the first clk_fb edge, and
the logic's asynchronous reset acts only on a falling rst_n or on a clock edge
while rst_n is low. Neither happened, so every register kept its initial X.

Fix: the loop decks hold rst_n low until 30 ns, after clk_fb has run a few
cycles. The behavioural divider also reads an unknown modulus as 16.
