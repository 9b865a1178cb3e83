# Logic: the LMS could not pull the gain in from the reset preset at slow and fast

Cold starts at F = -26214 and 26214 never locked at slow and fast. CALIBRATE
starts from the reset DTC_GAIN of 966 sixteenths, while the true gain is about
588 at slow and 1567 at fast (604 and 1608 at F = -26214, 574 and 1530 at
F = 26214). The LMS began in gear 2 at 1/4 sixteenth an update and could shift
coarser only after two blocks of 1024 updates, so the gain was still on its
way when the 16 windows of CALIBRATE ran out. At slow and F = -26214 the gain
stood at 682 in gear 1 when FAULT was entered at 30.18 us (coldstart_tb with a
state probe, slow, model with the schematic-block parameters of the last model
bench).

## Attempts

Every figure below is the lock time of coldstart_tb after reset, with the
model run on the schematic-block parameters of the last model bench at each
corner.

| Attempt | Change | slow, -26214 | fast, -26214 | slow, 26214 |
|---|---|---|---|---|
| Before | Gear 2 after every load, blocks of 1024 updates | no lock (FAULT at 30.18 us) | no lock | no lock |
| 1 | Pull-in gears 0 and 1 at 16 and 8 times the written step, judged on blocks of 32 cycles, for \|F\| of 4096 or more | 27.03 us | not run | 13.40 us |
| 2 | As 1, and the offset servo speeds up while it keeps stepping one way | 18.84 us | 18.99 us | 13.40 us |
| 3 | As 2, and the band search takes the nearer of the last two bands | 13.39 us | 14.36 us | 13.40 us |

In attempt 1 the gain fell from 966 to 662 within 1 us of CALIBRATE and then
stalled 10 % high, while the blocks read as quiet and the gears went finer. The
offset servo had not settled when ACQUIRE ended (BB_TRIM still falling from 96
to 81), and in its slow mode of one step per 128 net decisions it moved only
from 81 to 77 in the next 6 us. The flop was therefore unbalanced and the
decisions carried little of the gain error. In attempt 2 the servo halves its
count after every step in the same direction as the one before, and the gain
reached 606 within 1 us and 608 in gear 4 by 16.0 us (same run). The band
search fix of attempt 3 is described in the note on the band search.

## Design

A load puts the LMS in gear 0 at 4 sixteenths an update (LMS_STEP = 6), and
a quiet or reversed block shifts one gear finer, so the gear reaches 4 in
four blocks after the gain has crossed its final value. Once the gain is
updated only above a floor (note on the LMS update floor), the blocks count
32 updates rather than cycles, and the pull-in serves every fraction whose
residue advances by at least 256 a cycle. Below that the residue period is
256 cycles or more and the pull-in is left at once. The cold start figures
were the same with both limits.

The servo's speed-up is kept out of lock by its own rule. A balanced flop
dithers the trim between two codes, and every reversal restores the full
count of 128.

## Results

The lock times of the three cold starts of the model bench at each corner are
given below (coldstart_tb, model with the schematic-block parameters). No run
had an invariant failure.

| Corner | F = 0 | F = -26214 | F = 26214 |
|---|---|---|---|
| tt | 11.31 us | 13.35 us | 11.29 us |
| slow | 11.33 us | 13.39 us | 13.40 us |
| fast | 11.30 us | 14.36 us | 14.36 us |

A DTC_GAIN written 10 % off at F = +-512 now locks 13.28 us (10 % high at
F = 512) and 16.46 us (10 % low at F = -512) after the CONTROL write, where
it took 24.54 and 22.61 us (logic bench scenarios gain_high and gain_low,
model, typical defaults).
