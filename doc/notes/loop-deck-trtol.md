# Loop: truncation tolerance of the co-simulated decks

## 1. Cause

ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE device
("Reducing trtol to 1 for xspice 'A' devices"). The whole transistor deck and
the settling deck of the loop bench hold the logic in d_cosim, so they ran with
a truncation error bound seven times tighter than every analog deck of the
project, while their step is capped at MAX_STEP (4.5 ps) anyway. The control
variable xtrtol overrides the reduction, and both decks now set it to 7.

## 2. Effect on the figures

The runs below are `signoff sim -j 1 signoff/synth.toml loop --corner tt` on
the schematic blocks with the extracted divider. The trtol 1 figures are from
the clean-clone sign-off run of commit 4cf5fb0, and the trtol 7 figures from a
run of the merged change on a machine shared with three other benches.

| Figure | trtol 1 | trtol 7 |
|---|---|---|
| Whole deck, time points to the frozen stop | 37400 | 24058 |
| Whole deck, time points in all | 83766 | 49010 |
| Whole deck, iterations in all | 256338 | 162160 |
| Settling deck, time points | 77906 | 62750 |
| Frozen fVCO, 84 to 108 ns | 4.07002 GHz | 4.06774 GHz |
| Deck preset | 0.6759 V | 0.6849 V |
| fVCO from probe to release | 4.06267 GHz | 4.06106 GHz |
| Ten cycles: first error | 88.71 ps | 98.18 ps |
| ten_phase_error_max_ps | 93.12 | 107.26 |
| ten_count_errors, ten_correction_right | 0, 1 | 0, 1 |
| settle_phase_error_ps | 5.85 | 6.00 |
| settle_frequency_error_ppm | -1.04 | 0.38 |
| cosim_time_reversals | 11 | 1 |
| locked | 1 | 1 |
| power_mw | 25.135 | 25.135 |
| model_error_pct | 29.70 | 22.54 |
| CPU of the whole deck | 2710 s | 1391 s |
| Bench CPU, wall | 3779 s, 3579 s | 2099 s, 1467 s |

With the looser bound the step sits at MAX_STEP for most of the oscillating
deck. The trapezoidal rule runs an LC oscillator slow by about (2 pi f h)^2 / 12,
which is about 300 ppm at the 2.4 ps mean step of the old deck and about
870 ppm at 4.5 ps. The frozen fVCO fell by 560 ppm, as that predicts. The deck
presets itself from its own frozen window, so the offset is taken out, but the
release landed 354 ppm below the target against 42 ppm above it before. Over the
first reference periods that difference adds about 3 ps of phase a period,
which is most of the 9.5 ps rise of the first error. The model starts from the
transistor run's own start, and its agreement with the ten cycles moved from
29.7 to 22.5 %, still above the 20 % of the row.

At fast the same pair of runs gave the figures below (trtol 1 from the same
clean-clone run, trtol 7 on the shared machine).

| Figure | trtol 1 | trtol 7 |
|---|---|---|
| Frozen fVCO, 84 to 108 ns | 4.07960 GHz | 4.07743 GHz |
| Deck preset | 0.5624 V | 0.5703 V |
| fVCO from probe to release | 4.06216 GHz | 4.06094 GHz |
| Ten cycles: first error | 103.33 ps | 110.40 ps |
| ten_phase_error_max_ps | 109.41 | 117.54 |
| settle_phase_error_ps | 6.30 | 7.71 |
| locked | 1 | 1 |
| power_mw | 28.863 | 28.868 |
| model_error_pct | 29.30 | 20.32 |
| Bench CPU, wall | 4296 s, 3871 s | 1808 s, 1247 s |

At slow:

| Figure | trtol 1 | trtol 7 |
|---|---|---|
| Frozen fVCO, 124 to 148 ns | 4.04987 GHz | 4.04791 GHz |
| Deck preset | 0.6579 V | 0.6654 V |
| fVCO from probe to release | 4.05965 GHz | 4.05778 GHz |
| Ten cycles: first error | 122.97 ps | 133.88 ps |
| ten_phase_error_max_ps | 127.93 | 143.16 |
| settle_phase_error_ps | 12.07 | 12.24 |
| locked | 1 | 1 |
| power_mw | 21.861 | 21.861 |
| model_error_pct | 40.06 | 33.49 |
| Bench CPU, wall | 4007 s, 3773 s | 2162 s, 1534 s |

At every corner the release lands 300 to 460 ppm lower than before, the first
error rises by 7 to 11 ps, and the model's agreement with the ten cycles
improves by 6.6 to 9 points. The bench's CPU fell by 44 to 58 %, part of it
because the trtol 1 runs shared the machine with the whole sign-off.

A cap of 3 ps with trtol 7 was also started. It took 36055 time points to the
frozen stop, against 37400 with trtol 1, so it would have saved little, and it
was stopped there.

## 3. Decision

trtol 7 is taken. It is the simulator's own default and the tolerance of every
other deck, and the step stays at 54 points a cycle of the VCO. At tt the
figures of lock_typical, lock_every_corner and power are unchanged. The figure
of model_agreement moved by 7 points and stays unmet, so the row is judged on
a deck of another accuracy, which the open list says. The datasheet and the
open list quote the new figures.
