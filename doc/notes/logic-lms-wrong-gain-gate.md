# Logic: the gate opened on a wrong DTC gain at small fractions

A cold start at F = -200 at fast locked 11.28 us after reset with the DTC
gain at its reset preset of 966 sixteenths, 38 % under the 1567 that the DTC
needs at fast, and the model counted 1606 invariant 1 failures in the 2 us
after the lock (coldstart_tb, fast, model with the schematic-block parameters
of the model bench). At F = 1024 and -1024 the gate also opened on a gain
still pulling in, at fast and at slow, with 768 to 1664 failures. CALIBRATE had judged the gain still
in every case.

## Cause

The settling check of CALIBRATE limits how far the gain may move over two
windows, to an eighth of what the LMS moves it with an update on every
cycle. Where updates are rare or their signs agree only weakly with the
error, a gain far off moves less than that.

- At |F| < 256 the pull-in is left at once and the LMS runs in gear 4. At
  F = -200 the residue wraps every 328 cycles and each wrap gives 8 updates
  above the floor, all raises. The gain moved 2 sixteenths a wrap (966 to 968
  by the lock). The settling gears then counted pairs of 16 to 64 raises as
  quiet and shifted to gear 5 by 18 us.
- At F = 1024 the pull-in in gear 0 took the gain from 966 to 1330 by 12 us.
  Its blocks of 32 updates at the pull-in floor held only 55 to 75 % raises,
  read as quiet, and the pull-in ended at gear 4 by 13 us with the gain 15 %
  low. Above the settling floor the LMS then made 16 updates a microsecond,
  every one a raise, and moved the gain 4 sixteenths a microsecond, 8 over two
  windows. The gate opened at 1338 against 1565, and the lane edges carried
  65.7 ps at the PFD.

(coldstart_tb with a probe on the LMS, fast, model with the schematic-block
parameters.)

## Fix

The LMS counts its updates and their net direction over spans of 128 enabled
cycles. When the last two spans held 32 updates or more and the net count of
raises exceeded a quarter of them, it sets lopsided. The flag crosses into
clk_ref through two flops, and a CALIBRATE window fails while it is set. It
changes no gear and no update, so the settled gain and the spur are as
before. Yosys maps 354 cells and 50 flip-flops more for it (5925 cells, 694
flip-flops).

The lock times after reset are listed below, before and after the fix, with
the invariant 1 failures where there were any (coldstart_tb, model with the
schematic-block parameters of the model bench at each corner, 2 us held after
the lock).

| F | tt | slow | fast |
|---|---|---|---|
| 0 | 11.31, 11.31 us | 11.33, 11.33 us | 11.30, 11.30 us |
| -26214 | 13.35, 13.35 us | 13.39, 14.41 us | 14.36, 15.38 us |
| 26214 | 11.29, 11.29 us | 13.40, 14.43 us | 14.36, 14.36 us |
| -200 | 11.28, 11.28 us | 12.36, 12.36 us (4 failures in both) | 11.28, 11.28 us (1606 failures in both) |
| 300 | 17.45, 18.48 us | 22.60, 23.63 us | 24.61, 25.64 us |
| 512 | 15.40, 15.40 us | 17.48, 18.51 us | 18.47, 18.47 us |
| -1024 | 14.36, 14.36 us | 17.48 us (1664 failures), no lock | 16.40 us (1149 failures), no lock |
| 1024 | 13.36, 13.36 us | 16.46 us (768 failures), no lock | 15.40 us (1023 failures), no lock |
| 4096 | 13.36, 13.36 us | 14.43, 14.43 us | 14.38, 14.38 us |

Where there is no lock, the sequencer enters FAULT with cause 5 after the 16
windows of CALIBRATE, with the gain still pulling in.

The check is not complete. Starts with DTC_GAIN written off the DTC table's
value of 981 sixteenths are listed below (coldstart_tb with the written gain,
model, typical defaults). At F = 1024 from 608 the updates were mixed enough
that the flag never rose and the gate still opened on the wrong gain, and
from 785 the flag held a harmless error back past 20 us.

| F | DTC_GAIN written | Before | After |
|---|---|---|---|
| 1024 | 608 | 14.37 us (448 failures) | 14.37 us (448 failures) |
| -1024 | 608 | 14.49 us (1276 failures) | no lock |
| 1024, -1024 | 700 | 14.37, 14.49 us | 14.37, 14.49 us |
| 1024 | 785 | 14.37 us | 21.54 us |
| -1024 | 785 | 14.49 us | 14.49 us |

The gain_low scenario of the logic bench now locks 18.51 us after the CONTROL write, where it took
16.46 us, and gain_high 14.30 us, where it took 13.28 us (model, typical
defaults). The logic bench gave 0 failures and 0 reset unknown outputs at
the typical defaults and with the slow and fast schematic-block parameters.
Its invariant 1 failures came only from loss_locked and amp_collapse, the two
cases that "Real-Number Model", section 4, gives as known.

## Attempts

The fix turns a gate on a wrong gain into a FAULT at F = +-1024 at slow and
fast. Three attempts to let the LMS pull in there were run and not kept, and
a fourth changed the flag's threshold.
Their lock times after reset are given below (coldstart_tb as above, except
the F = -200 column at tt, which used the model's typical defaults).

| Attempt | Change | slow, -1024 | slow, 1024 | fast, -1024 | fast, 1024 | slow, 300 | tt, -200 |
|---|---|---|---|---|---|---|---|
| 1 | Two lopsided pairs the same way shift one gear coarser, down to gear 0, and an even pair shifts back towards gear 4 | 25.67 us | 23.63 us | no lock | 25.64 us | 23.63 us | 11.39 us |
| 2 | As 1, and the pull-in takes the settling floor while lopsided below \|F\| = 4096 | 18.50 us | 18.51 us | 26.64 us | 26.66 us | no lock | 11.39 us |
| 3 | As 1, with 8 updates as the least that is judged | | | | | | 24.70 us |
| 4 | Flag alone, set when the net count exceeds half the updates | no lock | no lock | no lock | 15.40 us (1023 failures) | 22.60 us | |

In attempt 1 the LMS at fast, F = -1024, reached gear 0 only at 19.5 us,
5 us after the pairs first read lopsided, and the gain came within 0.5 % at
25.5 us, just before CALIBRATE ran out of windows. Attempt 1 changed the
fractional spur at slow by no more than 0.1 dB at F = +-512, +-655 and
+-1024 (spur_tb, 20 us of settling and 16384 cycles, slow), but it changes
the gear sequences that tb_lms_gear checks and was not kept. Attempt 2 gained
at slow and lost at fast. Attempt 3 also judged the fractions near an
integer. The cold starts at F = -200 ended in FAULT at slow and fast instead
of opening on the wrong gain, but at tt the start from the reset preset, 1.6 %
from the DTC's gain, was held back for 13 us while the LMS walked the gain in.
Attempt 4 cost no lock time at slow and fast at F = +-26214, 300 and 512 nor
in the written-gain starts above, but it let the gate open at fast, F = 1024,
and in both starts from 608 at tt, so the quarter was kept.

## Open

Near an integer the LMS learns the gain at about 8 updates a residue wrap, so
at |F| of a few hundred and below the check cannot tell a gain 1.6 % off from one 38 % off
within the 20 us of a cold start, and the gate still opens on whatever
preset was written. From the reset preset this fails invariant 1 at fast
(F = -200). At F = +-1024 at slow and fast the reset preset now ends in
FAULT, and F = 300 at slow and fast locks 23.6 and 25.6 us after reset,
where it took 22.6 and 24.6 us before the fix. The DTC's
gain runs from about 588 sixteenths at slow to 1567 at fast, so the reset
preset alone cannot serve every corner. A preset that follows the corner, or
a gain measurement at a fast residue ahead of the target fraction, is needed
for cold starts near an integer.
