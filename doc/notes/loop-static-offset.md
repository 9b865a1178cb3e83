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

The vtune step at the release was the pump's dummy node, lost at power-up because DN came
up before UP (see the pump note on the dummy at power-up). A third attempt took that fix
together with the PFD's own set-reset cell (reset overlap 339, 472 and 254 ps at tt, slow
and fast). In the settling runs vtune at the first reference edge after the release is now
within 2 mV of its preset, -0.3 mV at slow and -1.7 mV at fast.

| Attempt | slow mean / worst | fast mean / worst |
|---|---|---|
| 3, dummy held from power-up, overlap cut | -15.3 / 18.4 ps | -0.1 / 4.9 ps |

Both settling runs now lock. The slow offset fell in proportion to the overlap (24 ps at
635 ps, 15 ps at 472 ps), as a current mismatch of about 3.3 % would, but the pump's own
mismatch is smaller. Fed from BIAS (23.3 uA at slow) it is +1.1 % at the slow lock point of
0.535 V, against +1.2 % from the pump bench's mirror (DC, schematic), and the pump bench's
charge sweep at slow gives -1.1 ps at vdd/2 and -6.3 ps at 0.45 V. The rest comes from the
loop deck outside the pump's currents. The PFD's inputs are the next place to look, because
clk_fb comes from the DTC and clk_ref from REF_RX, and each input of the new PFD cell loads
its clock with 5.7 um of gate, about three times the kit flop's clock input. The slow offset
also still drifts, from -20.5 ps at 385 ns to -15.9 ps at 961 ns.

The ten transistor cycles still stray past 200 ps (251 ps at slow, 246 ps at fast), but
not from the release. The phase error grows by 20 to 30 ps a cycle from the first cycle on,
a frequency error of about 0.3 % of the transistor deck at the preset, while vtune moves
the way that corrects it over the ten cycles. At fast vtune in the transistor deck also
swings by about 20 mV peak to peak at the reference rate from 92 to 108 ns, while the pump
is still frozen. The pump bench's release case, with the PFD firing into the frozen pump
for 1 us, holds vtune within 0.01 mV at every corner, so the swing comes from elsewhere in
the deck and is not yet explained. All runs are loop bench runs (settling run and ten
cycles) or pump bench runs, schematic.
