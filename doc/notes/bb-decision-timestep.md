# BB decision: a 20 ps step moves the flop's threshold by 3 ps

The decision bench first ran every cycle at the pump bench's 20 ps maximum
step. Its rising threshold came out at 89.9 ps of skew (run bb_fine, tt,
schematic). Runs of the same cycles at 5 ps and at 2 ps both put it between
86 and 88 ps (runs exp, tt, schematic). PSP through OSDI does not shorten the
step on the flop's internal edges, so the step sets how finely the race
between data and clock is resolved.

Fix: the coarse sweep and the pump's charge cycles keep the 20 ps step, and
the two refining stages and the trim delays run at 5 ps. The coarse sweep only
has to bracket the threshold within its 20 ps grid, and the 3 ps shift stays
well inside the first refining stage's 16 ps half span. The whole bench takes
267 to 284 s of ngspice CPU a corner for 100 cycles in four runs, of which
the coarse run is 109 s, the refining runs 69 and 51 s and the trim delays
39 s at fast (bbdecision bench, schematic).
