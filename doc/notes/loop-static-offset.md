# Loop: static phase offset in the settling run

In the settling runs of the sign-off loop bench the loop pulls in from its
100 ps start and then holds a static offset at the PFD: +11.7 ps on average
over the last 25 cycles at tt (worst 19.2 ps with the residue pattern) and
-44.3 ps at slow (worst 47.4 ps). The lock definition asks for every phase
error under 20 ps, so tt passes by 0.8 ps and slow fails. The pump bench, with
both PFD inputs driven by equal kit inverters and vtune at vdd/2, finds -2 ps
at tt and -7 ps at slow, so the loop adds about +14 ps at tt and -37 ps at
slow.

Ruled out so far: the edge rates at the PFD inputs (43 ps for clk_ref and
56 ps for clk_fb at tt), and clk_fb's long high time at slow (5.4 ns, clear of
the next edge). A first fix, two-period MMD pulses in the fitted divider
instead of eight, took the tt offset from about 20 ps to 12 ps, because the
DTC needs its input low again within 2 ns before its codes change.

Still to check: the pump's mismatch at the lock point's vtune (0.633 V at tt,
0.535 V at slow) with the bias block's real current (23 uA at slow), and the
bang-bang and logic loads that clk_ref and clk_fb carry in the loop but not in
the pump bench. lock_every_corner stays open with these figures as its first
recorded attempt.
