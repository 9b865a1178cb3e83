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

In lms_gain, while the LMS pulls in:

- On a brisk residue, |F| of 2048 or more (a wrap every 32 cycles or fewer),
  the update floor is 1/4 of a wrap, as once settling, and each pull-in gear
  steps twice as far (half a code an update in gear 0 at LMS_STEP = 6).
  Slower residues keep the 1/16 floor and the gear's own step.
- Gear 0 is judged on blocks of 32 updates and gears 1 to 3 on blocks of
  16, and only a block whose net count lies within +-3 counts as quiet.
- The offset servo runs in its fast mode until the pull-in ends
  (fb_domain), as it does while the LMS is off.

For the flow's timing (see Flow), the brisk step is doubled after the step
shifter, the copy of the error transfer takes the residue from the LMS's own
register one edge late (its sign is held one edge less), and the pull-in's
judgement of a block is formed for both signs of the last update and picked
by the sign.

The LMS stays a sign-sign filtered-x LMS with the same gears after the
pull-in, the same lopsided flag and the same settling check, so a
calibration that can't succeed still ends in FAULT (logic bench, cal_fail).

The lock times after the fix are listed below, in us (coldstart_tb as above,
MMD without align; hand runs on the working tree that became the fix's
commit).

| F | tt | slow | fast |
|---|---|---|---|
| 0 | 11.53 | 11.44 | 11.65 |
| 3277 | 13.36 | 14.60 | 14.64 |
| 6554 | 11.36 | 14.28 | 15.59 |
| 26214 | 13.26 | 15.64 | 15.71 |
| -26214 | 13.44 | 14.28 | 15.56 |

At other fractions (same runs): F = -3277, -6554, 9830, 13107 and +-16384
lock within 14.3 to 16.7 us at slow and fast, and F = +-512 within 19.6 to
19.9 us, where the logic of ffbf80e took 20.7 to 21.7 us. Of the +-1024
starts, which all ended in FAULT on that logic, slow at 1024 still does,
slow at -1024 locks in 21.66 us and fast in 19.81 and 15.54 us. None of
these runs counted an invariant failure. Nearer an integer nothing improved:
F = 256 and 300 lock later than before or not at all (open list,
near_integer_preset_lock).

The logic bench at typical values gave 0 failures and 0 unknown outputs, and
its gain scenarios opened the gate within 0.31 % of the DTC's gain at the
typical values and with the tt, slow and fast parameters. With the slow parameters it fails amp_collapse and band_step,
as the logic of ab63294 with the MMD aligned does (run with the same
parameter file). It counted 4 invariant 1 failures at the typical values
(loss_locked at three phases, lane periods 492.80 against 492.31 ps after a
reference loss), 0 with the tt parameters of the coldstart bench, 0 with
the fast ones and 30 with the slow ones (34 on ab63294).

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

Attempt 7 opened the gate with the gain 6.29 % low in the logic bench's
gain_high at slow (F = 512, coarser steps on a residue that wraps every 128
cycles), and attempt 8 took 20.51 us in gain_low at typical values. The fix
is attempt 7 with the higher floor and the coarser steps kept to a brisk
residue. Its first form judged a 16-update block quiet only at a net count
of 0; with one threshold of +-3 for both block sizes the lock times above
are those of the first form except tt at F = 3277 (11.31 us before) and the
+-1024 and +-512 starts.

## Flow

The logic of ab63294 routes with +0.543 ns of setup slack at slow (flow
bench, hand run, the same figure as its clean-clone sign-off run). The fix
added about 50 cells to the LMS, and the setup slack after routing moved by
up to 2.9 ns with each small change of the netlist (flow bench, hand runs,
one run for each form):

| Form of the fix | Setup slack at slow, ns | Worst path after routing |
|---|---|---|
| Quiet threshold chosen by gear | -0.115 | LMS block count into the gear |
| One quiet threshold of +-3 | -0.156 | DTC coder's sum into kept, behind 24 buffers in a row |
| The brisk step doubled after the step shifter rather than added to the shift | -0.170 | LMS copy's track into its integral |
| As above, the copy fed from the LMS's own residue register | -2.338 | the same, behind about 30 buffers in a row |
| As above, the pull-in's judgement formed for a raise and a lower and picked by the sign | +0.045 | sign into the settling pair (after placement: copy's track into its integral, -0.02) |

The rows of buffers came from the timing repair after global routing
(rebuffer instances, one output each). The last three forms change nothing
at the LMS's ports: tb_lms_gear and the cold starts at the five fractions and
three corners gave the same figures. The last form is the one kept. A run of
it with the repair's buffer moves left out (SETUP_MOVE_SEQUENCE without
buffer) gave +0.127 ns, and was not taken, because the stock sequence now
closes. The margin of 45 ps is thin: the LMS copy's recursion and the
settling pair are the paths to shorten next.

## Open

Near an integer the residue wraps too seldom for the LMS to learn a gain far
from the reset value within 20 us, which is the open list's
near_integer_preset_lock.
