# VCO coverage narrower than 3.7 to 4.3 GHz

The band table at tt spans 3.75 to 4.23 GHz, not the 3.7 to 4.3 GHz of the first-cut
target. Both the band step and the band's tuning range scale with the cube of the
frequency, because the bank and the varactor change a fixed capacitance. With the
step held at 70 MHz or less at the top band and 250 MHz/V at mid window, eight
bands span seven steps of about 55 MHz plus one band's range, about 500 MHz.
A 600 MHz span would need a band range near 190 MHz (about 400 MHz/V) or steps
above 70 MHz at the top.

The bank was kept at steps of 48 to 60 MHz at tt, because the slow corner's 10 %
larger MIM and narrower window cut the overlap there (33 % at slow against 46 %
at tt). The binding range, 3.9 to 4.1 GHz at every corner, is covered with at
least 90 MHz to spare at each end.
