# Watchdog Trip after Reset

The first watchdog testbench set ref_lost about two periods after reset with the
reference running. The toggle flop on clk_ref leaves reset with rst_n, two clk_fb
edges before the clk_fb domain does, and the synchroniser's reset value can equal
the toggle's value after it has changed twice. The first two periods then looked
empty. The empty-period count now waits two clk_fb edges after reset, until the
synchroniser holds a real sample of the toggle. tb_watchdog checks that no trip
occurs with the reference present from reset onwards.
