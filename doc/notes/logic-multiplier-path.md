# Setup Miss on the DTC Product

A pre-layout timing check with the kit's slow Liberty (1.08 V, 125 C, X1 cells,
ideal clock, 8 ns) missed setup by 1.02 ns on the path from the accumulator
through its adder, the 16 x 12 multiplier and the error-feedback adder to the
code. The accumulator now runs two additions ahead of the modulus, with the
carries waiting in a two-stage line, and the rounded product is registered
before the error feedback. The worst slack is then +0.87 ns. The LMS sign delay
grew by one edge to keep its alignment, and tb_lms still converges.
