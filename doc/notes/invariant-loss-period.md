# Invariant: lane periods after a reference loss in LOCKED

A reference that stops in LOCKED leaves DN on alone until PW_DET trips, and
the charge of that pulse moves vtune before the freeze. The lanes then pass
edges from an oscillator that has already moved, until the gate and its two
flops have closed. In the logic bench's loss_locked scenario at F = 16384
the model counted six invariant 1 failures per loss, lane periods of 492.91
to 493.52 ps against the locked 492.31 ps (0.12 to 0.25 %), with the freeze
0.70 ns after the first missing edge (model, typical defaults,
pw_threshold 554 ps, pfd_overlap 449 ps, bench_ip +scenario=loss_locked).
The same six failures follow every restart phase of loss_phases. Design
review DR-4 asks for no gated period more than 0.1 % off.

The worst period falls almost in proportion to PW_DET's threshold. The
overlap must stay below the threshold, or PW_DET trips in lock and CALIBRATE
never finds a good window, which is what happened at thresholds of 250 to
450 ps with the overlap left at 449 ps. The runs below changed only these two
values of the model's defaults.

| pfd_overlap | pw_threshold | Failures | Worst period | Off by |
|---|---|---|---|---|
| 449 ps | 554 ps | 6 | 493.52 ps | 0.25 % |
| 300 ps | 400 ps | 5 | 493.18 ps | 0.18 % |
| 300 ps | 350 ps | 5 | 493.07 ps | 0.15 % |
| 200 ps | 300 ps | 4 | 492.97 ps | 0.13 % |
| 200 ps | 250 ps | 3 | 492.86 ps | 0.11 % |

The slope is about 0.044 % per 100 ps of threshold, so 0.1 % needs a
threshold near 220 ps and an overlap well under it, about 150 ps with the
locked phase error on top. Nothing in the logic acts earlier, since the first
sign of the loss is DN staying on. The check is the one that DR-4 asks for
and was left as it is. This stays open with the pump's overlap and PW_DET's
window.

PW_DET now flags UP or DN on alone, so its threshold no longer has to clear the overlap
(see the PW_DET note on lone pulses). With the threshold at the pump bench's tt freeze of
223 ps the loss_locked and loss_phases scenarios count no failure (model, typical defaults
otherwise, bench_ip, every scenario), but 226 ps already gives 2 per loss, and the model
bench's tt parameter file with 223 ps gives 2 per loss at 492.80 ps, the limit itself. At slow the
freeze is 313 ps, and 307 ps gives 4 per loss at the typical defaults, so the slow corner and
the tt margin stay to be shown.
