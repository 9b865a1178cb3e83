# DTC: memory from switch charge injection

When a unit is switched off, the falling gate couples charge onto the now floating bottom plate,
which then sits below ground and lets the off switch conduct a little on the next edges. With
0.3 um switches, code 0 after code 127 was 1.3 ps later than code 0 after code 0, decaying only by
leakage. Half-size dummy switches driven by the inverted code overcompensated (2 ps the other way,
since most channel charge leaves through the grounded source) and added off-state load. The
switches were reduced to 0.15 um instead, which leaves about 0.3 ps after all units turn off. The
DTC sweep applies the codes in a scrambled order so that this memory shows in the INL.
