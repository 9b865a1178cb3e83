# Logic: the LMS walked the gain near an integer at slow

The fractional spur at slow was -39.7 dBc at F = -64 (122.1 kHz), with -41.0
at F = 64, -42.7 at F = 256 and -42.8 at F = 26214 (spur_tb over the fraction
set, 20 us of settling and 16384 recorded cycles, slow, model with the
schematic-block parameters of the last model bench). A gain probe at F = -64
showed the cause. From its preset of 588 the gain walked down to 574 (2.4 %
low) by 20 us in gears 2 and 3, and climbed back to 582 or 583 only after
34 us in gear 6, so the record started on a moving gain. Held still with
LMS_STEP = 15, the same run gave -46.2 dBc at 588, -37.8 dBc at 582 and
-42.2 dBc at 594, so a gain 1 % off alone fails the row at slow.

Near an integer the loop tracks the residue ramp. The copy of the error
transfer then gives a large output only for a few cycles after each wrap of
the residue, and in between its output is close to zero while the PFD sees
mostly the DTC's rounding pattern. Every one of those cycles still moved the
gain by a full step on a sign that carried no gain error, which made the walk.

## Fix

The gain is updated only while the copy's output exceeds a floor, and the
floor's flag is delayed with the sign. Without updates between the wraps the
pull-in gears can also be judged on blocks of updates rather than cycles, so
they serve every |F| of 256 or more. The results at slow are given below
(spur_tb as above, worst line of the 19 fractions).

| Attempt | Floor | Worst line at slow |
|---|---|---|
| Before | none | -39.7 dBc at F = -64 |
| 1 | 1/16 of a wrap, pull-in only for \|F\| of 4096 or more | -43.9 dBc at F = 256 |
| 2 | 1/16 of a wrap, pull-in for \|F\| of 256 or more | -44.2 dBc at F = 64 |
| 3 | 1/4 of a wrap throughout | -44.9 dBc at F = 64 (four fractions only) |
| 4 | 1/16 of a wrap in the pull-in, 1/4 after it | -44.9 dBc at F = 64 |

Floors of 1/8 and 1/2 of a wrap, run at F = +-64 and +-256 only, gave -43.8
dBc at F = 64 and -44.2 dBc at F = 256. Attempt 3 slowed the pull-in, with
cold starts locking 17.43 us (fast, F = -26214) and 16.41 us (fast,
F = 26214) after reset (coldstart_tb, model), so the lower floor was kept
for the pull-in in attempt 4.

In attempt 4 the gain at F = 64 stays at its preset of 586 for the whole run.
That preset is spur_tb's value from the end points of the DTC table, 0.5 %
under the 589 of a straight-line fit, and the LMS does not move it within
150 us. The line at F = 64 is therefore set by the preset, and the -45 dBc of
the stretch row is not reached there.

## Results

The worst lines of attempt 4 at each corner are given below (spur_tb as above,
model with the schematic-block parameters of each corner).

| Corner | Worst line | Before |
|---|---|---|
| tt | -51.4 dBc at F = -1024 | -43.4 dBc |
| slow | -44.9 dBc at F = 64 | -39.7 dBc |
| fast | -56.6 dBc at F = 64 | -42.8 dBc |

The figures before the fix are those of the last model bench at tt and fast
and of the same spur_tb set at slow. No spur run had an invariant failure.

## Pull-in cases of design review DR-2

The cases of DR-2 were run in spur_tb for 160 us at the typical defaults with
the band table scaled to 0.5, 1 and 2 times the typical VCO gain, from
DTC_GAIN 20 % low and 20 % high (785 and 1178 against about 981.5). The
gains at the end are listed below as errors from the table's value.

| F | VCO gain 0.5 | VCO gain 1 | VCO gain 2 |
|---|---|---|---|
| -64 | -19.8 %, +19.5 % | -19.8 %, +19.5 % | -19.8 %, +19.5 % |
| 64 | -19.5 %, +19.7 % | -19.5 %, +19.7 % | -19.5 %, +19.7 % |
| -256 | -16.1 %, +0.02 % | +0.02 %, -0.09 % | +0.02 %, +0.02 % |
| 256 | -0.24 %, +4.75 % | -0.04 %, -0.14 % | -0.04 %, +0.07 % |
| -1024 | -0.16 %, -0.16 % | -0.16 %, -0.16 % | -0.16 %, -0.16 % |
| 1024 | +0.14 %, +0.14 % | +0.14 %, +0.14 % | +0.24 %, +0.14 % |

The gain no longer runs away at F = 64, where it ended at 586 and 1193 from
785 and 1178 before the floor, but at F = +-64 it hardly moves at all. F =
+-64 lies below the pull-in's limit of |F| = 256, and at the settling floor
its few updates after each wrap move the gain by less than 1 % in 160 us.
At half the VCO gain the cases at F = -256 from 20 % low and F = 256 from
20 % high are still short of the true gain after 160 us. DR-2 is therefore
met at F = +-1024 and, at the typical and double VCO gain, at F = +-256.
