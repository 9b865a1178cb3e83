# Logic: LMS moves away from the true gain at F = 64 from 20 % off

Started 20 % off at F = 64, the filtered-x LMS drives the gain further from
its true value of 981.5 instead of back to it. With the gears the gain ended
at 586 from 785 and at 1193 from 1178 after 160 us at the typical VCO gain,
and the first-cut loop with its fixed step of 6 ended at 591 and 1377 (spur_tb
with a gain probe, model, typical defaults, trim at its balanced code). At F =
-64 the same starts end within 0.8 % of the true gain, and at F = 64 a start
at the true gain stays within 0.4 % of it (-49.5 dBc). The error transfer
copy therefore gives the right sign only close to the true gain at this
fraction, and the gears neither cause nor cure it.

At half the typical VCO gain the same happens at F = 64 and F = 256 (513 and
1452 from 785 and 1178 at F = 256), the lowest VCO gain of the cases in
design review DR-2. No fix has been
made. Other coefficients of the copy did not help. With KP_SHIFT at 2 or 4
and KI_SHIFT at 6 or 8 (set by defparam from a module compiled beside the bench top), the gain
at F = 64 ended between 768 and 796 from 785 and between 1155 and 1195 from
1178 after 160 us at the typical VCO gain (same bench).
