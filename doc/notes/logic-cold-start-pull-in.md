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
- judges gears 1 to 3 on blocks of 16 updates (gear 0 on 32 until the fix
  of the low end below, which gives it 16 too), and counts a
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

## The low end of the brisk pull-in: 20.80 us at F = 2100 at fast

The brisk pull-in starts at |F| = 2048. A cold start from the reset
registers with only FRACTION written locked after 20.80 us at F = 2100 at
fast, past the 20 us of a cold start, and near 20 us at the fractions
around it. None of the model bench's five cold starts sat there. Its rows
now include F = 2048, 2100 and -2048 (lock_time_2048, lock_time_2100 and
lock_time_m2048, at slow and fast; commit ae010ab), and its run at fast on
that commit gave 19.79, 20.80 and 19.62 us (signoff sim, model bench, drawn
divider extracted).

### Cause

At F = 2100 the residue wraps every 31.2 reference cycles (250 ns). The
copy's output passes the 1/4-wrap floor only for about six cycles after
each wrap, so the LMS makes a burst of about six updates of one sign per
wrap: 22 updates a microsecond at F = 2048 against 62 at F = 3277
(coldstart_tb with a probe on the LMS, parameters of the coldstart bench at
fast on 672958d). In gear 0, at 8 sixteenths an update, the gain ramped from
966 to 1590 by 12.98 us and then circled the DTC's gain between 1542 and
1590: six raises, six lowers, a period of twelve updates. A block of 32
updates holds 2 2/3 such periods, so its net count is +4, 0 or -4 by where
it starts, and it seldom reads as quiet (within +-3) or reversed. The blocks
ended at +8, +4 and 0, so gear 0 held for 3.3 us on the circle, to 16.25 us.
Gears 1 to 3 took until 19.1 us, and the gate's two good windows came at
20.80 us.

### Fix

On a brisk residue gear 0 is judged on blocks of 16 updates, as gears 1
to 3 already were. A block of 16 holds 1 1/3 periods of the circle, and its
start moves by four updates from one block to the next, so the circle reads
quiet or reversed within two blocks. Below |F| = 2048 brisk is never set and
the LMS is unchanged, cycle for cycle. It stays a sign-sign LMS.

For the flow (see below), the fine gain's clamps are read from the carry of
its sums, and the copy's two tests of track's low bits are flops taken from
track's next value. A Yosys equivalence proof (equiv_make, equiv_simple and
equiv_induct) shows that these two forms match the first form of the fix at
every port.

### Flow

The logic of 672958d routed with +0.170 ns of setup slack at slow (its
clean-clone sign-off run). The forms of the fix gave the figures below
(flow bench under `signoff sim`, one hand run each; the two forms with the
repair's buffer move left out set SETUP_MOVE_SEQUENCE to
unbuffer,sizedown,sizeup,swap,clone,split in a copy of flow/config.mk).

| Form | Setup slack at slow, ns | Worst path after routing |
|---|---|---|
| Gear 0 on short blocks, through a signal of its own | -1.155 | copy's track into its integral, behind about 30 buffers in a row |
| The same written into the block's end | -0.312 | gear into the fine gain |
| As above, without the buffer move | -0.285 | copy's track into track |
| As above, the clamps from the sums' carry | -1.342 | copy's track into its integral, behind 31 buffers |
| As above, without the buffer move | -0.353 | copy's track into its integral |
| As above, the copy's tests of track's low bits as flops (the fix) | +0.327 | bang-bang sign into the gear |
| The fix without the buffer move | +0.136 | |
| The fix with abc mapping for 5.0 ns in place of 5.33 ns | +0.327 | the same netlist |

The fix routes with +0.327 ns at slow and +2.907 ns at fast, hold slack
+0.254 and +0.100 ns, 8474 cells (118208 um2), 22.8 and 34.9 mW at
125 MHz. flow/config.mk is unchanged.

### Runs

Lock times in us, before (logic of 672958d) and after, from coldstart_tb on
the parameters that the coldstart bench measured at each corner on commit
672958d (drawn divider extracted, hand runs). No run counted an invariant
failure.

| F | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| 2048 | 11.21 | 11.21 | 17.64 | 15.60 | 19.79 | 17.74 |
| 2050 | 11.21 | 14.28 | 17.64 | 15.60 | 19.79 | 17.74 |
| 2100 | 11.28 | 11.28 | 18.67 | 15.60 | **20.80** | 17.73 |
| 2150 | 19.48 | 14.36 | 18.67 | 15.60 | 19.78 | 16.71 |
| 2200 | 15.38 | 14.36 | 15.59 | 16.61 | 18.76 | 17.73 |
| -2048 | 11.46 | 14.53 | 18.57 | 16.52 | 19.62 | 18.60 |
| -2200 | 16.58 | 15.56 | 18.56 | 15.49 | 18.60 | 17.57 |
| 0 | 11.53 | 11.53 | 11.44 | 11.44 | 11.65 | 11.65 |
| 3277 | 13.36 | 13.36 | 14.60 | 14.60 | 14.64 | 14.64 |
| 6554 | 11.36 | 11.36 | 14.28 | 14.28 | 15.59 | 14.56 |
| 26214 | 13.26 | 14.28 | 15.64 | 14.62 | 15.71 | 15.71 |
| -26214 | 13.44 | 14.47 | 14.28 | 14.28 | 15.56 | 15.56 |

Wider runs after the fix, at slow and fast: every |F| from 2048 to 8192 in
steps of 37 (334 fractions) locked within 18.60 us, the worst at fast
(F = -2048, -2122 and -2307). |F| = 2048 to 4096 in steps of 128 and twelve
fractions up to 26214, at tt, slow and fast, locked within 18.60 us (20.80
before). Some starts take one to three windows (1.02 us each) longer than
before: F = -2048 at tt from 11.46 to 14.53 us, F = 13107 at fast from 14.28
to 16.33 us, and F = 2672 at slow from 14.60 to 16.65 us with the reference
2 ns late. With the reference 2 or 5 ns late, |F| = 2048 to 2672 in steps
of 48 locked within 18.76 us after the fix (F = 2672 at fast, 18.76 before
too) and within 20.81 us before.

Other figures on the same parameter files, before and after:

- Spur runs over the model bench's fractions at each corner (spur_tb): the
  worst line is unchanged, -51.29 dBc (tt, F = -1024), -44.74 dBc (slow,
  F = -64) and -53.13 dBc (fast, F = 512), and so is the largest
  deterministic error, which enters the jitter budget (0.434, 0.881 and
  0.288 ps). Brisk fractions moved, none near the worst: at tt F = 16384
  from -68.06 to -60.72 dBc, at slow F = -16384 from -69.29 to -58.53 dBc.
- The LMS's accuracy from the DTC table's gain at F = 16384 (spur_tb,
  typical values): the gain ends at 970 against a preset of 966 (973
  before).
- Design review DR-1's cover at F = +-26214 with a 10 % preset error
  (typical values, 100 us): spurs -52.85 to -58.03 dBc and the gain within
  0.17 % (before: -52.38 to -58.84 dBc, within 0.12 %).
- Logic bench, every scenario: 0 failures at typical values, with 0
  invariant failures (4 before, in loss_locked). On the coldstart bench's
  parameter files the failures are those of the logic before: none at tt,
  amp_collapse and band_step at slow with 26 invariant failures, and
  gain_low at fast, where the start at F = -512 from a gain 10 % low locks
  after 20.59 us (open list, logic_bench_slow_parameters).

Below |F| = 2048 the starts are unchanged (coldstart_tb on the logic before
and after at F = -1536, -768, 896, 1024 and 2040 at slow and fast gave the
same times and invariant counts). There, after the fix, they are as follows
(us at tt, slow and fast; 'none' is no lock within 40 us; the gain at the
lock flag against the DTC's where it is 5 % or more off, and the invariant
failures where there are any):

| F | tt | slow | fast |
|---|---|---|---|
| 64, -64 | 11.21, 11.51 | 11.44, 11.46 (gain +64 %) | 11.64, 11.46 (gain -38 %) |
| 128, -128 | 11.21, 11.51 | 13.49 (+64 %, 9 failures), 11.45 (+64 %) | 13.69, 13.51 (-38 %, 5 failures each) |
| 200, -200 | 11.21, 11.51 | 14.52 (+64 %, 103), 11.45 (+64 %, 3426) | 11.64, 14.53 (-38 %, 5 each) |
| 256, -256 | 13.26, 23.80 | 23.74, 25.79 | 21.88, 25.80 |
| 300, -300 | 18.38, 21.74 | 20.67, 23.73 | 24.96, 25.79 |
| 384, -384 | 17.36, 18.67 | 19.64, 20.66 | 18.81, 22.72 |
| 512, -512 | 14.28, 19.69 | 20.68, 20.65 | 20.85, 20.67 |
| 640, -640 | 13.26, 15.59 | 17.61, 17.58 | 20.85, 18.62 |
| 768, -768 | 14.28, 11.49 | 17.61 (+25 %, 2575), 14.50 (+30 %, 3447) | 16.76 (-5.6 %), 19.64 (-12 %, 701) |
| 896, -896 | 13.26, 17.63 | 14.55 (+11 %, 576), 17.57 (+12 %, 320) | 17.76 (-12 %, 703), 15.54 (-5.8 %) |
| 1024, -1024 | 13.26, 14.56 | none, none | none, none |
| 1280, -1280 | 14.28, 13.52 | none, none | none, none |
| 1536, -1536 | 15.31, 13.52 | 21.72, none | 22.88, 18.60 |
| 1792, -1792 | 13.26, 13.52 | 24.81, none | 21.84, 19.62 |
| 1920, -1920 | 13.26, 13.51 | 14.57, none | 22.86, 19.63 |
| 2000, -2000 | 13.26, 13.51 | 17.65, none | 20.81, 15.52 |
| 2040, -2040 | 13.26, 17.60 | 17.65, none | 24.91, 15.52 |
| 2047, -2047 | 17.36, 13.51 | 18.68, none | 22.86, 17.57 |

These stay on the open list (near_integer_preset_lock).
