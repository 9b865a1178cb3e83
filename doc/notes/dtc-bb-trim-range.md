# BB_TRIM: range against step at the corners

A 250 ps range in 127 steps needs 1.97 ps steps, so a step of at most 2 ps at every corner and a
range of 250 ps at every corner can only both hold if the delay per step moves by less than 2 %
over the corners. An inverter line moves by about 2.5 times from fast to slow. The step limit was
kept, because it sets the bang-bang resolution, and the range is the slow corner's step times 127.
The range tracks the flop's own setup offset, which grows from fast to slow in the same way.

The first cut loaded one node with all 127 units from zero load. Its first steps were 30 % larger
than the mean (2.3 ps at slow against 1.9 ps), so the line now has two 80-unit stages, each with
16 always-on units. The largest step is now 11 to 20 % above the mean (1.86 ps at slow).
