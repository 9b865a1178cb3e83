# MMD: speed of the first cell

The slow corner (ss, 1.14 V, 125 C) was kept for one final run, so the speed of
the first draft was judged at tt by raising the input frequency. Corner data
of the kit's flops (setup and clear-to-Q) put the slow corner about 1.6 times
slower than tt, so the chain should work at tt up to about 3.3 GHz to hold
2.05 GHz at slow.

The first draft passed 2.05 GHz at tt but failed 3.4 GHz, where 15 and 17 came
out as 14 and 16. The swallow flop of cell 1 missed its enable: clk to q1 took
102 ps, q1 to m2 another 101 ps, the gate forming e1b from m2 and p0 60 ps, and
x2 rose only 340 ps after the clk edge. A second failure followed at 3.3 GHz,
where every cycle of cell 1 was three input periods long: q1 drove three
full-size flops of cell 2, could not fall within one input period, and never
went below 0.3 V.

Three changes fixed both. e1b is now registered by its own flop clocked by q1
(xe1), so it falls one stage after q1. Cells 2 and 3 and the slower flops are
built at half size through the width scale s of tspc_div23 and tspc_dff, which
lightens q1. The fo pull-down of the cell was widened to 1.8 um. The chain then
divided 15, 16 and 17 correctly at 3.6 GHz at tt and failed at 3.9 GHz.
