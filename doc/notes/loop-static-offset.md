# Loop: static phase offset in the settling run

In the settling runs of the sign-off loop bench the loop pulls in from its
100 ps start and then holds a static offset at the PFD. The lock definition
asks for every phase error under 20 ps over the last 25 cycles, so the offset
and the residue pattern on top of it decide the verdict.

| Attempt | tt mean / worst | slow mean / worst | fast mean / worst |
|---|---|---|---|
| 1, pump dummy fixed at vdd/2 | +11.7 / 19.2 ps | -44.3 / 47.4 ps | -73.5 / 75.8 ps |
| 2, pump dummy follows vtune | -9.7 / 12.2 ps | -24.4 / 28.1 ps | -1.1 / 3.8 ps |

The first attempt's offsets followed the gap between the pump's dummy node and
vtune (see the pump note on the dummy follower). A first step before both,
two-period MMD pulses in the fitted divider instead of eight, took the tt
offset from about 20 ps to 12 ps, because the DTC needs its input low again
within 2 ns before its codes change.

What remains at slow matches the pump's own UP/DN mismatch across its reset
overlap: 3.75 % of 634 ps is 24 ps. A shorter overlap or a mismatch trim at the
slow corner is the next attempt. Ruled out: the edge rates at the PFD inputs
(43 ps for clk_ref and 56 ps for clk_fb at tt) and clk_fb's long high time at
slow (5.4 ns, clear of the next edge). All runs are settling runs of the loop
bench (transistor DTC, PFD, pump and filter, fitted VCO and dividers),
schematic.

The second attempt brought a new fault: in every settling and ten-cycle run
with the follower pump, vtune falls by about 90 mV within 20 ns of the pump's
release, and the phase error swings to about 300 ps before the loop pulls it
back. The ten transistor cycles at slow and fast then stray to 246 and 263 ps,
past their 200 ps bound. The cause is not yet known; the follower's start from
the zero initial condition and the charge on the pump's cascode nodes at the
release are the first places to look.
