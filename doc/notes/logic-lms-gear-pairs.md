# Logic: LMS gears judged on one block stalled near an integer

The LMS step is now shifted in gears, coarser while the gain is still moving
in one direction and finer once it dithers. The first version judged each
block of 1024 updates on its own. A block within +-32 of balance or of the
opposite sign to the block before shifted one gear finer, and two blocks beyond
+-64 in the same direction one gear coarser. At F = 256 and F = -1024 this
pulled in from 10 % high and from 10 % low and reached gear 6. At F = -64
it stalled. Started at 1079 (true gain 981.6), the gain stood at 1000 (1.9 %
high) in gear 6 after 80 us, and started at 883 it stood at 916 (6.7 % low) in
gear 5 (spur_tb with a gain probe, model, typical defaults, trim from
bb_offset).

The block counts of fixed-step runs showed the cause. At F = -64 the gain
rocks with a period of about two blocks at every step from 4 to 10, so the
counts alternate in sign (-80, +96, -86, +92 at step 10 from the true gain).
During a pull-in from 1079 at step 8 every count was negative, but every other
one was small (-106, -36, -98, -102, -18, -110, -20), so the small blocks read
as balanced and shifted the gear finer while the gain was still 2 % high (same
bench, step written with +step).

Fix: the gear is judged once a block on the sum of the last two blocks, finer
within +-48 or on a change of sign, coarser beyond +-96 in the same direction
as the pair before. With this rule the gain at F = -64 ended at 992 (1.1 %
high) from 1079, 974 (0.8 % low) from 883 and 988 (0.6 % high) from the true
gain after 120 us, and at F = 256 at 978 from 1079 and from 883, in gear 6
(same bench). The remaining error at F = -64 is the dead zone of the noiseless
sign-sign loop, which the gears do not remove. The spur set at the typical
defaults, with LMS_STEP at its reset value and the gain preset from the DTC
table, gave -44.0 dBc at F = -64 as its worst line (spur_tb, 20 us of settling
and 16384 recorded cycles, model).
