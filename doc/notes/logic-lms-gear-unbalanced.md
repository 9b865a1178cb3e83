# Logic: LMS gears drove the gain away while the flop was unbalanced

With the trim started at code 64, 46 ps short of the flop's offset, and the
offset servo at its slow rate, late stays mostly at one value for the first
tens of microseconds and the LMS raises or lowers the gain whatever its error.
The first gear rule read this as a pull-in and shifted to gear 0. At F = -256
with the VCO gain at half its typical value, started at the true gain of 981,
the gain reached 1902 (94 % high) in gear 0 after 50 us (spur_tb with a gain
probe, model, typical defaults except the band table, +trim=64).

Fix: a gear is made coarser only when late was 1 for a quarter to three
quarters of the block. The same run then stayed in gear 2 and peaked at 1351
after 55 us, the drift of the written step alone, before the servo balanced
the flop and the gain came back. In the product the sequencer runs the servo
fast through ACQUIRE, with the LMS off, so the flop is balanced before
CALIBRATE turns the LMS on. The pull-in runs of the design review's cases are
therefore started with the trim at its balanced code.
