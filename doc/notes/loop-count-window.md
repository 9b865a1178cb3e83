# Loop: ten-cycle count judged a fraction

The sign-off run at tt printed ten_count_error = -0.75 and still counted the
ten transistor cycles as locked. The measure counted clk_i edges between the
first and last clk_fb edge after the release and subtracted N = 16.25 for each
clk_fb period. Over eleven periods the commanded moduli add up to an integer
(178 here), while 11 N is 178.75, so a correct run read -0.75 and a run one
output period short would have read -1.75 or +0.25 depending on where the
fractional sequence started. The tolerance of one output cycle on that figure
passed a single miscounted cycle. clk_fb edges also move with the DTC code, so
the count between them is not the MMD's count.

Fix: the transistor deck saves the MMD input (xcore.mmd_clk), its output
(xcore.mmd_out) and the logic's mod15 and mod17. For each reference cycle the
bench takes the one MMD edge within half a period of the clk_ref edge, counts
mmd_clk rising edges in the MMD cycle that ends there, and compares the count
with the modulus that mod15 and mod17 held 2 ns before the edge that started
that cycle (set after the previous clk_fb edge, used by the MMD for the next
cycle). A reference cycle with no MMD edge or with two is a count error. The
bench prints one line per cycle and emits ten_count_errors, the number of
cycles whose count differs from its command, and locked needs it at zero.

The same tt waveforms, judged again, give counts of 17, 16, 16, 16, 17, 16,
16, 16, 17, 16 against exactly those commands, so ten_count_errors is 0 (run
loop_ten of the loop bench, tt, schematic). The unit tests build edge
sequences with one cycle a divider period short and one a period long and
check that each is caught.
