# Loop: point samples of vtune judged the correction

The sign-off run at tt printed ten_correction_right = 1, while the pump in
fact drove vtune the wrong way in the first two cycles after its release. The
check compared the sign of each phase error with the step of vtune sampled at
consecutive clk_ref edges. vtune carries about 22 mV peak to peak of the
tank's ripple through the varactors, which at 2.2 pF is about 48 fC, against
the 5 fC that the pump delivers for a 30 ps error. The sign of each step was
therefore set by where the sample fell on the ripple. A DN pulse also starts
before the clk_ref edge when clk_fb is early, so part of it fell into the
previous step.

Fix: the bench saves LF's middle node (xcore.xlf.mid) and takes the charge
that LF gains over each reference period centred on its clk_ref edge, C2 times
the change of vtune plus C1 times the change of the middle node. Both nodes
are averaged over 2 ns, half a period from the edges, where no pump pulse is
active. Every cycle whose phase error exceeds 5 ps is judged, the first after
the release included, and a cycle without a clk_fb edge within half a period
fails.

The table below lists the tt cycles of run loop_ten (loop bench, tt,
schematic, pump with the dummy follower).

| Cycle | Phase error | Charge |
|---|---|---|
| 0 | +47.8 ps | -59.3 fC |
| 1 | +39.0 ps | -15.2 fC |
| 2 to 5 | +34.6 to +19.8 ps | +2.2 to +5.9 fC |
| 7 | -12.6 ps | +1.0 fC |
| 8, 9 | -25.7, -39.3 ps | -1.1, -3.2 fC |

Cycles 0 and 1 carry the vtune step at the pump's release that the static
offset note describes, and cycle 7 puts the zero-charge skew near -19 ps in the
loop. That run gives ten_correction_right = 0 and locked = 0 at tt.

With the pump, PFD and PW_DET reworked after the dummy follower, every judged
cycle has the right sign at tt (+8.9 fC at +50.2 ps down to -11.9 fC at
-85.8 ps) and at slow (+28.5 to +41.7 fC at +174 to +241 ps), so
ten_correction_right is 1 at both (run loop_ten, tt and slow, schematic).
