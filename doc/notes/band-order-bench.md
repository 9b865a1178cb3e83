# Band order bench: the band bit fault judged in one short transient

The bands bench runs the VCO with the deck of the VCO bench (vco.deck_text:
tank, coil, bias, divider and detector loads, 4 ps step, trap) and steps the
eight band codes upwards in one transient, with vtune held at the middle of the
window that the VCO bench judges at the same corner (VT_WIN from the same DC
sweep, less the 20 mV offset allowance). Each code's frequency comes from
vco.window_figures. The bench prints band_order_errors, the number of adjacent
codes k, k+1 whose frequency does not rise by at least 20 MHz, and the frequency
of every code as comment lines. The project row band_order requires 0, and the
fault vco_band_bit_order is judged on it instead of on band_overlap, which reran
the whole VCO bench at every corner.

All figures below come from `signoff sim -j 1` of this branch unless a hand run
is named. The VCO and its loads are simulated from their schematics and the
divider from its extracted layout.

## 1. Rule

The band plan switches every MIM unit in at code 0, so the frequency must rise
with the code. The least clean step at mid window is 41.2 MHz in the VCO bench
(codes 3 to 4 at fast) and 43.8 MHz settled (codes 0 to 1 at fast, section 2).
Half of the former, rounded down to 20 MHz, is bands.MIN_STEP. A step below 20 MHz, a step down and a
repeated code each count as one error. With the band bits swapped, codes 0 to 7
land on bands 0, 4, 2, 6, 1, 5, 3 and 7, so three steps fall by 92 to 285 MHz
and four rise by 186 to 238 MHz.

## 2. Schedule

The VCO bench's own figures at mid window lie 1.5 to 3.2 MHz from the settled
frequency (section 3), so every code of the bands bench must end within 1.5 MHz
of its settled frequency at every corner.

Hand runs with the same deck and netlists (those of the VCO bench in the
sign-off run of 4cf5fb0) held code 0 for 60 ns and every further code for 30 ns,
and were read window by window against the mean of the last 6 ns of each hold.
They took 233.5, 230.5 and 236.2 s of CPU at tt, slow and fast
(/tmp/bands_explore). At 30 ns after the kick, code 0 still lies 0.6 to 1.3 MHz
below its settled frequency. The slowest code step is 3 to 4, where all three
bits switch and two units are switched in through their 10 kOhm plate bias, as
section 2 of the note "VCO bench: two decks side by side, no cut in CPU" found.
A 1.25 ns window holds four rising edges down to 3.2 GHz and moves no figure by
more than 0.06 MHz against the VCO bench's 1.75 ns.

The schedule taken is 30 ns to the first window, 10 ns after every code step and
1.25 ns windows, 110 ns in all against 2 x 305 ns for the VCO bench. Read from
the held steps, a 9 ns band settle leaves code 4 at fast 1.6 MHz high, and a 28
ns start leaves code 0 at slow 1.6 MHz low. In the bench itself the code steps
follow each other, so their tails add, and the largest error is 1.49 MHz (code 4
at fast).

## 3. Clean figures

The VCO bench's mid-window figure of each code lags its settled value by 1.5 to
3.2 MHz, low in the even bands (vtune stepped up) and high in the odd ones,
because the varactor gates settle for longer than its 11 ns after a vtune step.
The bands bench holds vtune from the operating point, so only the band steps
settle. The following table gives each code at each corner in GHz, with the VCO
bench figures from the sign-off run of 4cf5fb0 on a clean clone
(/work/ci/repo/build/signoff/synth/spec/vco) and the settled figures from the
hand runs of section 2. Differences are in MHz.

| Corner | Code | VCO bench | Bands | Settled | Bands - VCO | Bands - settled | VCO - settled |
|---|---|---|---|---|---|---|---|
| tt | 0 | 3.7802 | 3.78160 | 3.78270 | +1.4 | -1.10 | -2.5 |
| tt | 1 | 3.8317 | 3.82973 | 3.82997 | -2.0 | -0.24 | +1.7 |
| tt | 2 | 3.8788 | 3.88205 | 3.88154 | +3.2 | +0.51 | -2.7 |
| tt | 3 | 3.9340 | 3.93261 | 3.93218 | -1.4 | +0.43 | +1.8 |
| tt | 4 | 3.9804 | 3.98492 | 3.98357 | +4.5 | +1.35 | -3.2 |
| tt | 5 | 4.0398 | 4.03884 | 4.03790 | -1.0 | +0.94 | +1.9 |
| tt | 6 | 4.0948 | 4.09892 | 4.09774 | +4.1 | +1.18 | -2.9 |
| tt | 7 | 4.1588 | 4.15761 | 4.15681 | -1.2 | +0.80 | +2.0 |
| slow | 0 | 3.7153 | 3.71619 | 3.71747 | +0.9 | -1.28 | -2.2 |
| slow | 1 | 3.7692 | 3.76724 | 3.76766 | -2.0 | -0.42 | +1.5 |
| slow | 2 | 3.8205 | 3.82311 | 3.82290 | +2.6 | +0.21 | -2.4 |
| slow | 3 | 3.8785 | 3.87718 | 3.87689 | -1.3 | +0.29 | +1.6 |
| slow | 4 | 3.9297 | 3.93340 | 3.93258 | +3.7 | +0.82 | -2.9 |
| slow | 5 | 3.9923 | 3.99163 | 3.99073 | -0.7 | +0.90 | +1.6 |
| slow | 6 | 4.0529 | 4.05655 | 4.05543 | +3.6 | +1.12 | -2.5 |
| slow | 7 | 4.1214 | 4.12041 | 4.11973 | -1.0 | +0.68 | +1.7 |
| fast | 0 | 3.8287 | 3.83066 | 3.83123 | +2.0 | -0.57 | -2.5 |
| fast | 1 | 3.8769 | 3.87505 | 3.87502 | -1.9 | +0.03 | +1.9 |
| fast | 2 | 3.9196 | 3.92286 | 3.92227 | +3.3 | +0.59 | -2.7 |
| fast | 3 | 3.9710 | 3.96943 | 3.96904 | -1.6 | +0.39 | +2.0 |
| fast | 4 | 4.0122 | 4.01670 | 4.01521 | +4.5 | +1.49 | -3.0 |
| fast | 5 | 4.0672 | 4.06588 | 4.06513 | -1.3 | +0.75 | +2.1 |
| fast | 6 | 4.1164 | 4.12029 | 4.11931 | +3.9 | +0.98 | -2.9 |
| fast | 7 | 4.1754 | 4.17383 | 4.17325 | -1.6 | +0.58 | +2.1 |

At every code and corner the bands figure lies closer to the settled frequency
than the VCO bench's own figure. The two benches differ by at most 4.5 MHz, of
which the VCO bench's lag is 3.0 to 3.2 MHz. The least step of the bands bench
is 48.1, 51.1 and 44.4 MHz at tt, slow and fast, and band_order_errors is 0 at
every corner.

## 4. Fault figures

The fault's patch was applied to a copy of this branch (/tmp/bands_fault), and
the bands bench was run there at each corner. The following table gives the step
from code k to k+1 in MHz.

| Corner | 0-1 | 1-2 | 2-3 | 3-4 | 4-5 | 5-6 | 6-7 | band_order_errors |
|---|---|---|---|---|---|---|---|---|
| tt | +202.8 | -98.8 | +214.3 | -266.8 | +206.6 | -102.5 | +222.2 | 3 |
| slow | +216.4 | -105.0 | +229.0 | -285.5 | +220.4 | -108.9 | +238.5 | 3 |
| fast | +186.1 | -92.0 | +197.0 | -245.2 | +190.7 | -95.3 | +204.0 | 3 |

The signoff command reports the row band_order missed at every corner, so the
fault is caught.

## 5. CPU

The following table gives the ngspice CPU of every run, as the bench prints it.
Repeated runs gave the same figures to the last digit, and their CPU differed
with the load of the machine.

| Run | Corner | Run folder | ngspice CPU, s |
|---|---|---|---|
| clean, first | tt | build/bands-runs/tt-first | 112.6 |
| clean, first | slow | overwritten by the next run | 89.8 |
| clean, first | fast | overwritten by the next run | 87.1 |
| clean | tt | build/bands-runs/tt | 83.4 |
| clean | slow | build/bands-runs/slow | 71.1 |
| clean | fast | build/bands-runs/fast | 82.6 |
| fault, first | tt | overwritten by the next run | 112.0 |
| fault, first | slow | overwritten by the next run | 91.5 |
| fault | fast | /tmp/bands_fault/build/bands-runs/fast | 89.5 |
| fault | tt | /tmp/bands_fault/build/bands-runs/tt | 92.8 |
| fault | slow | /tmp/bands_fault/build/bands-runs/slow | 77.0 |

The VCO bench spent 833.1, 815.6 and 713.1 s (2361.8 s) in ngspice on this fault
at tt, slow and fast in the sign-off run of 4cf5fb0 (section 3 of the note
"Sign-off cost: faults on short benches and the second round of cuts", run
folder /work/ci/repo/build/signoff/synth/faults/vco_band_bit_order). The bands
bench spends 77.0 to 112.0 s a corner on it, 259.3 to 293.0 s for the three
corners, which saves 2069 to 2103 s of CPU a sign-off. The new bench also runs
at every corner in the clean sign-off, at 237.1 to 289.5 s for the three, so the
net saving is 1779 to 1865 s. In simulated time the bench is 110 ns against
610 ns for the VCO bench, a ratio that does not depend on the load.

## 6. Not run

The VCO bench was not rerun. Its figures are those of the earlier clean-clone
runs, whose netlists match this branch's. No crossing corner and no full
sign-off was run. The row band_overlap still runs in the clean sign-off, and the
fault was not run against it here.