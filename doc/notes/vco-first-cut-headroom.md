# VCO first cut starved of headroom

The first cut (16 um NMOS pair at L 0.13, 32 um PMOS pair, 100x mirror at L 0.5)
drew 0.67 mA instead of 2 mA at tt. The tail sat at 28 mV and the tank only rang
down after the kick. Two things added up. The kit's L 0.13 NMOS carries less than
half the current of an L 0.3 device at the same gate drive (63 against
170 uA per 10 um at 0.5 V), and the narrow PMOS pair needed 0.57 V of gate drive,
so the three devices did not fit in 1.2 V.

Fix: the NMOS pair is 96 um at L 0.3, the PMOS pair 192 um, and the mirror uses
L 0.3. The tail now keeps 0.20 V at DC and about 0.39 V mean while oscillating.
The large pairs also supply part of the tank capacitance.
