# Model: gated edges after a collapse or a lost reference

Two known cases of the model's invariant checks show the lanes receiving
edges that invariant 1 forbids before the gate can close (invariant_tb,
model, typical defaults, F = 16384, gate and lock set by the testbench as
the logic sets them).

| Case | Invariant 1 failures | What the lanes see |
|---|---|---|
| collapse_drop: VCO amplitude to 1 %, lock and gate dropped when amp_ok falls | 128 | edges from CML_DIV2 at its f_SO for the 7.2 ns of AMP_DET's release and the two gate flops |
| loss_frozen: reference stopped in lock, freeze and gate closed by PW_DET | 6 | periods up to 493.52 ps against 492.31 ps (0.25 %) while DN runs for the 554 ps of PW_DET's threshold and the gate flops pass two more edges |

The same six failures appear with the real logic. A cold start at
F = 16384 whose reference stops 1 us after lock and returns 10 us later
counted six invariant 1 failures between 12392.728 and 12393.222 ns, periods
of 492.91 to 493.52 ps, and none of invariants 2 and 3. Lock returned
5.56 us after the restart (coldstart_tb +loss_at=1e-6, model, typical
defaults).

The collapse case is set by the detector's release, since nothing in the
loop knows of the collapse before amp_ok falls. The loss case is the 40 mV
step on C2 that the plan accepts for a 0.5 ns pulse, 0.25 % of the VCO
frequency, which is above the 0.1 % of DR-4's model assertion. Neither has a
fix yet. A gate that closes on the lane's own missing reference edge, or a
shorter PW_DET threshold, would shorten the second, and the first needs a
faster amplitude release.
