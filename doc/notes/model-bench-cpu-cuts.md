# Model bench: still about 25 minutes of CPU a corner after three cuts

The model bench still takes about 25 minutes of CPU a corner, against an aim
of 12. Each part's share is listed below (model bench, schematic blocks, one
run a corner on a shared machine; slow on an earlier tree).

| Part | tt, s | slow, s | fast, s |
|---|---|---|---|
| vco | 116 | 115 | 118 |
| divider | 137 | 95 | 141 |
| dtc | 347 | 320 | 321 |
| pump | 36 | 23 | 27 |
| bbdecision | 205 | 174 | 215 |
| ref_rx, bias, mmd, filter | 56 | 34 | 43 |
| lock | 7 | 9 | 20 |
| spur | 490 | 529 | 518 |
| logic bench | 148 | 172 | 132 |
| total | 1543 | 1470 | 1535 |

Three cuts were tried, and none was kept.

Shorter sweep periods failed in the deck, not in the lines. A BB_TRIM sweep
with a 4 ns period found no output edge after an input edge at 528 ns, one
edge past the last code, because the deck runs 5 ns beyond the last edge and
so catches one more input edge. A DTC sweep with a 6 ns period found no
output edge within 4.7 ns of its first input edge at 8.07 ns, where the input
had been held high for 3 ns at the start instead of 1 ns (dtc sweep decks at
the shorter periods, slow, schematic). Neither was taken further, so both
lines keep the 8 ns period and the dtc bench's decks are unchanged.

Spur records of 8192 cycles wherever the fraction's own tone allows would
have saved about 200 s at slow. At slow the F = 26214 run put its largest line at
52.5 kHz with -42.8 dBc, below the 76 kHz that 8192 cycles resolve, and the
F = -26214 and F = 3562 runs put theirs at 62.0 and 55.3 kHz (model runs
spur_26214, spur_-26214 and spur_3562, slow, 16384 cycles). None of them is
the fraction's own tone, so a record cannot be sized from the fraction, and
every record stays at 16384 cycles.

The pump bench's lock and release runs would give pw_threshold and
release_step, which the model still takes at their defaults. At slow they
took 114 s and 342 s of wall time in a pump bench run (times of its deck
files), so they are left out until the rest of the bench is shorter.
