# Logic: cold starts at F = 3277 and 6554 missed 20 us from the reset gain

A cold start from the reset registers, with only FRACTION written, ended in
FAULT with cause 5 at F = 3277 at fast and locked after 24.6 us at F = 6554
(coldstart bench's model on blocks measured at fast, the model's MMD aligned
on entry to ACQUIRE). The model bench ran only F = 0 and +-26214, so no row
saw it. The transistor MMD has no align input, so the model's MMD lost its
align too, and the model bench's cold starts now run F = 0, -26214, 26214,
3277 and 6554 at every corner (commit ffbf80e). On the logic of that commit
they gave the lock times below, in us (coldstart_tb, model on the parameters
that the coldstart bench measured at each corner, drawn divider extracted;
hand runs).

| F | tt | slow | fast |
|---|---|---|---|
| 0 | 11.53 | 11.44 | 11.65 |
| 3277 | 11.31 | 19.72 | 22.83 |
| 6554 | 11.36 | 18.38 | 14.56 |
| 26214 | 11.21 | 14.62 | 14.68 |
| -26214 | 13.44 | 19.40 | 15.56 |

## Cause

The reset DTC_GAIN is 966 sixteenths, the tt value, while the DTC needs
about 588 at slow and 1562 at fast (F = 3277). CALIBRATE starts 9.2 to 9.7 us
after reset, so the LMS has about 8 us to pull the gain in and hold it still
for two windows. Three things slowed it (coldstart_tb with a probe on the
LMS, fast and slow, F = 3277, 6554 and -26214):

- With the pull-in's update floor at 1/16 of a wrap, the signs at F = 3277
  at fast balanced with the gain at 1428, 9 % low. Small copy outputs there
  follow the DTC's rounding, a code step of 5.1 ps at fast and 13.2 ps at
  slow, more than the gain error.
- A pull-in block of 32 updates with a net count under 8 read as quiet and
  shifted a gear finer, so the pull-in ended with the gain 2 to 5 % off,
  where the signs lean only weakly, and gear 4 then crept in at a quarter
  sixteenth an update while the lopsided check held the windows back.
- The offset servo ran slowly once the LMS was on. Each pull-in step moves
  the sawtooth that the gain error leaves, and with it the flop's balance
  point, so the signs leaned on the servo's lag: at slow, F = 6554, the gain
  was driven down past the DTC's value to 526 while BB_TRIM moved 10 codes.

## Fix

While the residue is brisk, |F| of 2048 or more (a wrap every 32 cycles or
fewer), the LMS's pull-in:

- takes the update floor of 1/4 of a wrap, as once settling;
- steps twice as far in each pull-in gear (half a code an update in gear 0
  at LMS_STEP = 6);
- judges gears 1 to 3 on blocks of 16 updates (gear 0 on 32), and counts a
  block as quiet only within +-3;
- runs the offset servo in its fast mode until the pull-in ends
  (fb_domain), as while the LMS is off.

Below |F| = 2048 the LMS is, cycle for cycle, that of ab63294. It stays a
sign-sign filtered-x LMS with the same gears after the pull-in, the same
lopsided flag and the same settling check, so a calibration that can't
succeed still ends in FAULT (logic bench, cal_fail).

For the flow's timing (see Flow), the brisk step is doubled after the step
shifter, the copy of the error transfer takes the residue from a register of
its own one edge late (its sign is held one edge less, and the register
resets to mid-range, which the copy reads as 0), and the pull-in's judgement
of a block is formed for both signs of the last update and picked by the
sign.

The lock times after the fix are listed below, in us (coldstart_tb as above,
MMD without align; hand runs on the logic of commit 3af6d1f).

| F | tt | slow | fast |
|---|---|---|---|
| 0 | 11.53 | 11.44 | 11.65 |
| 3277 | 13.36 | 14.60 | 14.64 |
| 6554 | 11.36 | 14.28 | 15.59 |
| 26214 | 13.26 | 15.64 | 15.71 |
| -26214 | 13.44 | 14.28 | 15.56 |

F = -3277, -6554, 9830, 13107 and +-16384 lock within 14.3 to 16.7 us at
slow and fast (same runs, on the form of the fix before the brisk limit of
the blocks, quiet count and servo, which changes nothing at those
fractions). None of these runs counted an invariant failure. Below
|F| = 2048 the starts are as on ffbf80e (open list,
near_integer_preset_lock).

The logic bench at typical values gave 0 failures and 0 unknown outputs
(clean-clone sign-off run of commit 3af6d1f), with 4 invariant 1 failures in
loss_locked, after a reference loss in LOCKED (open list, invariants; 0 on
the logic of ffbf80e, hand run). With the slow parameters of the coldstart bench it fails amp_collapse and
band_step, as the logic of ab63294 with the MMD aligned does (the same
parameter file; open list, logic_bench_slow_parameters).

## Attempts

Each was run on the five fractions at slow and fast as above. The worst lock
time and where it fell are given.

| Attempt | Change | Worst, us |
|---|---|---|
| 1 | Pull-in floor at 1/4 of a wrap at every fraction | 20.43 (slow, -26214) |
| 2 | As 1, pull-in blocks of 16 updates | 21.80 (fast, 3277) |
| 3 | As 1, pull-in steps twice as far | 24.52 (slow, 6554; gain 10 % low at the pull-in's end) |
| 4 | As 1, LMS on from the second half of ACQUIRE's settling | 22.83 (fast, 3277) |
| 5 | As 1, quiet only under 1/8 of a block | 18.38 (slow, 6554) |
| 6 | As 5 with the steps of 3 and the servo fast in the pull-in | 17.76 (fast, 26214) |
| 7 | As 6 with blocks of 16 from gear 1 | 15.71 (fast, 26214) |
| 8 | As 7 without the coarser steps | 16.73 (fast, +-26214) |
| 9 | As 7 with the floor and the coarser steps only on a brisk residue | 15.71 (fast, 26214) |

Attempt 7 opened the gate with the gain 6.29 % low in the logic bench's
gain_high at slow (F = 512, coarser steps on a residue that wraps every 128
cycles), and attempt 8 took 20.51 us in gain_low at typical values.
Attempt 9, with the quiet count of +-3 for both block sizes and the timing
forms below, went through the clean-clone run of commit ed970e8 (68.2
minutes, every row met but the open ones). There the fractional spur at slow
fell from -44.7 to -42.9 dBc at F = -256 and the jitter budget at slow rose
from 1.145 to 1.343 ps, past the stretch row's 1.2 ps. Its copy shared the
residue-speed register, which resets to 0, so the copy's first outputs after
reset were not those of a copy fed directly, and the spur runs, whose LMS
runs from reset, took a different first update. Its short blocks, quiet
count and fast servo also acted on every pull-in from |F| = 256. spur_tb at
slow on that run's parameters gave -42.38 dBc at F = -256 with those three
limited to a brisk residue, and -45.93 dBc, as on ab63294, once the copy
also had a register of its own. The fix is attempt 9 with both changes,
which leaves the LMS below |F| = 2048 as it was.

## Flow

The logic of ab63294 routes with +0.543 ns of setup slack at slow (flow
bench, hand run, the same figure as its clean-clone sign-off run). The fix
added about 90 cells to the LMS, and the setup slack after routing moved by
up to 2.9 ns with each small change of the netlist (flow bench, one hand run
for each form):

| Form of the fix | Setup slack at slow, ns | Worst path after routing |
|---|---|---|
| Quiet count chosen by gear | -0.115 | LMS block count into the gear |
| One quiet count of +-3 | -0.156 | DTC coder's sum into kept, behind 24 buffers in a row |
| The brisk step doubled after the step shifter rather than added to the shift | -0.170 | LMS copy's track into its integral |
| As above, the copy fed from the residue-speed register | -2.338 | the same, behind about 30 buffers in a row |
| As above, the pull-in's judgement formed for a raise and a lower and picked by the sign | +0.045 | sign into the settling pair |
| As above, with the brisk limits of attempt 9's repair, the copy fed directly | -0.114 | |
| As above, the copy fed from its own register reset to mid-range (the fix) | +0.170 | |

The rows of buffers came from the timing repair after global routing
(rebuffer instances, one output each). The timing forms change nothing at
the LMS's ports: tb_lms_gear and the cold starts at the five fractions and
three corners gave the same figures. A run of the form at +0.045 ns with the
repair's buffer moves left out (SETUP_MOVE_SEQUENCE without buffer) gave
+0.127 ns; it was not taken, because the stock sequence closes. The margin
is thin, and the LMS copy's recursion and the settling pair are the paths to
shorten next.
