# Expression Widths in the Icarus Testbenches

Two checks in tb_modulator failed with equal values on both sides. In the first,
an unsigned accumulator in the expression made the whole comparison unsigned, so
a negative fraction was zero-extended. In the second, the sum of two single-bit
carries was evaluated at one bit and wrapped. Both operands are now cast to a
signed integer type before the arithmetic. A check that prints equal values and
still fails points to this.
