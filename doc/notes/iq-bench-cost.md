# iq bench: no cut in its cost

The iq bench runs one 35 ns deck a run and judges 30 to 35 ns. Two ways to
shorten it were measured, a shorter settle before the window and a longer
time step, and neither was taken. The runs below are hand runs of the
bench's own deck (extracted divider, every other block schematic, no
mismatch) on a shared machine that other sessions kept busy, so their CPU
figures are about 2.5 times those in the iq bench note.

## 1. Settle before the window

A run at fast recorded from 4.5 ns and was read in 5 ns windows.

| Window, ns | I to Q, deg | Q to Ib, deg | Ib to Qb, deg | Qb to I, deg | error_deg |
|---|---|---|---|---|---|
| 5 to 10 | +0.417 | -0.292 | +0.491 | -0.440 | +0.491 |
| 10 to 15 | +0.416 | -0.498 | +0.608 | -0.525 | +0.608 |
| 15 to 20 | -0.160 | +0.079 | -0.023 | +0.081 | -0.160 |
| 20 to 25 | -0.121 | +0.042 | +0.031 | +0.048 | -0.121 |
| 25 to 30 | -0.086 | +0.002 | +0.065 | +0.016 | -0.086 |
| 30 to 35 | -0.142 | +0.062 | +0.007 | +0.073 | -0.142 |

The tank's swing and common mode are settled from 15 ns (899 mV and 0.829 V),
but the pin errors still move by up to 0.06 deg from one window to the next
after 20 ns, and not towards one value. The C2C buffers' common-mode loops
show the same slow wander in the gate bench (see the note on the gate
bench's cost). A window that opened earlier would therefore give another
figure, and SETTLE stays at 30 ns.

## 2. Time step

The deck runs at a fixed 4 ps step, 61 points a cycle of the VCO. At 6 ps
the figures and CPU were as below (30 to 35 ns, the bench's own window).

| Corner | error_deg at 4 ps / 6 ps | VCO at 4 ps / 6 ps, GHz | CPU at 4 ps / 6 ps, s |
|---|---|---|---|
| tt | -0.1187 / -0.1190 | 4.10380 / 4.10020 | 187 / 143 |
| slow | -0.2459 / -0.2473 | 4.09911 / 4.09465 | 174 / 132 |
| fast | -0.1423 / -0.1412 | 4.10299 / 4.09911 | 194 / 135 |

At fast a 5 ps step gave -0.1413 deg and 4.10107 GHz in 183 s. The 6 ps step
would save about a quarter of the CPU and moves error_deg by at most
0.0014 deg. It was not taken, because it gives 41 points a cycle of the VCO,
below the 50 a cycle that every deck measuring a frequency keeps, and the
VCO then runs 0.1 % slow. The 5 ps step, which stays near 50, saves only
about 5 %. Mismatch samples were not run at 6 ps.
