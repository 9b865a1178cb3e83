# Invariant: divider edges on the lanes after an amplitude collapse

The amp_collapse scenario of the logic bench drops the VCO amplitude to zero
at once in LOCKED. CML_DIV2 then runs at its f_SO of 2.02 GHz, and the gate
closes only when amp_ok falls, 7.2 ns later (AMP_DET's release), plus the
two gate flops. Lock fell 7.3 ns after the collapse, and every lane passed
about 16 edges from the self-oscillating divider, each failing both the
period check and the tracking check of invariant 1, 128 failures in all. The
first periods were 527.2 to 529.7 ps against 500.0 ps (model, typical
defaults, bench_ip +scenario=amp_collapse). Invariant 3 did not fail.

The logic cannot close the gate sooner, because amp_ok is the only sign of
the collapse that reaches it, and gate_en already follows amp_ok without a
clock. A real tank does not collapse at once. Its amplitude decays with a
time constant of 2Q / omega, about 0.9 ns at Q = 11 and 4 GHz, so from 0.80
V it crosses amp_trip (0.257 V) after about 1.0 ns and the divider's
sensitivity (17.6 mV) after about 3.3 ns. A detector whose output falls on
the falling amplitude itself, within about 1.4 ns of the trip, would close
the gate and its two flops (two lane periods, 1 ns) before the divider lets
go. That is a change to AMP_DET, whose release must otherwise stay slow
enough to ride through the VCO's own cycle. The scenario's instantaneous
collapse is harsher than any tank and was kept, with the check unchanged, so
these failures stay open.

The model's VCO now decays with the tank's own time constant (0.864 ns from the coil's Q),
and AMP_DET releases 1.20 ns after the envelope passes its trip at tt (1.62 ns at slow,
0.87 ns at fast). The amp_collapse scenario then counts no failure with the tt or the slow
detector figures, and lock falls 2.2 to 2.5 ns after the collapse (see the AMP_DET note on
the release). With a tank of tau 0.6 ns the tt figures give 6 failures.
