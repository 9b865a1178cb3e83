# Model: reference source stalled at one time step

The first fractional-spur run of the model (spur_tb at F = 256) used ten
minutes of CPU without passing 238 ns of simulated time and was stopped. The
testbench reference finds its next half-period boundary from the origin that
aligns it to clk_fb. That origin was a real number of picoseconds with a
fraction of a femtosecond, so after a wait rounded to 1 fs the source could
land just short of the boundary, find the same boundary again and wait a
delay that rounded to zero, forever.

Fix: the boundary search is biased by a millionth of a half period, so a
boundary just reached is never found again. The same spur run then took 6.9 s
of CPU for its 36.6 us (model, typical defaults). The VCO keeps its edge
times as reals and waits for the difference from the current time, which
cannot repeat a time step because every half period is at least 100 ps.
