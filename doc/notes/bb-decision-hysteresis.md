# BB decision: the kit flop keeps its last decision over 17 to 34 ps

The first decision bench stepped the skew upwards at trim code 0 to find the
flop's threshold, then stepped the trim code with clk_fb at the pump's
zero-charge skew to find the code that centres it. The code sweep read 1 at
every code from 76 to 100, although the lower codes left the flop's clock 5 to
10 ps short of the threshold just found. A second run stepped the skew down
from 98 ps to 82 ps straight after a 1 and read 1 throughout, where the rising
sweep had read 0 below 90 ps (runs bb_fine and exp at a 20 ps step, tt,
schematic).

Cause: sg13g2_dfrbp_1 decides with a memory of its own output. Swept upwards
after a 0, it first reads 1 between 86 and 88 ps of skew. Swept downwards after
a 1, it first reads 0 between 64 and 68 ps (run exp at a 5 ps step, tt,
schematic). Inside that band the flop repeats its previous decision. The likely
path is the slave node's old level, which is shared onto the master's output
as the clock opens the slave while the master is still resolving.

Fix in the bench: the threshold is found twice, rising after a preset 0 and
falling after a preset 1, each swept in one direction only, and the flop's
50 % point is taken as the mean of the two. The bench prints the band as
bb_hysteresis_ps. The figures are listed below (bbdecision bench, schematic,
with the PFD reworked for a shorter overlap). The earlier PFD gave the same
thresholds and moved only the zero-charge skew.

| Figure | tt | slow | fast |
|---|---|---|---|
| Pump zero-charge skew, ps | 1.9 | -1.8 | 10.5 |
| Rising threshold, ps | 87.5 | 130.5 | 64.5 |
| Falling threshold, ps | 64.5 | 96.5 | 47.5 |
| Hysteresis, ps | 23.0 | 34.0 | 17.0 |
| Offset of the 50 % point, ps | 74.1 | 115.3 | 45.5 |
| BB_TRIM span, ps | 130.4 | 210.5 | 83.9 |
| Trim code, residual ps | 71, 0.5 | 69, 0.2 | 68, 0.2 |

The band is a design matter, not only a bench matter. In lock the phase error
at the PFD moves by a few picoseconds, well inside a band of 17 to 34 ps, so
the flop would return the same value for long stretches wherever BB_TRIM sets
its centre, which is the failure of design review DR-1 in another form.

A flop cleared before every sample always decides from 0. A run with RESET_B
pulsed low for 150 ps after each decision had been read, late in every cycle,
put the threshold between 86 and 88 ps rising and between 84 and 86 ps
falling on a 2 ps grid, so the band shrank from 23 ps to at most 2 ps (run
exp4 at a 5 ps step, tt, schematic). The core does not clear BB_FLOP yet. The
clear must follow the logic's resynchronising sample of bb and end before the
next clk_fb edge reaches the flop.
