# VCO tank short of capacitance

With the bank and varactor sized for the band step and the tuning gain, the
first oscillating cut ran at 5.1 GHz in band 3. At 4 GHz the 1.2 nH coil needs
1.32 pF differential (2.64 pF from each side to the virtual ground), while the
bank, the varactor, the coil and the devices gave about 0.8 pF.

Fix: the missing capacitance is a fixed differential MIM (xcfix, 0.51 pF) plus
the larger pair devices. It cannot come from the bank or the varactor, because
those set the band step and the tuning gain. xcfix is the trim for the centre of
the band table.
