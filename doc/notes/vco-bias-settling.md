# VCO slow settling after start-up

The first transients drifted by 26 MHz between 4 and 20 ns after the kick. When
the oscillation starts, the tank common mode rises by about 0.1 V. It reaches the
varactor gates through the coupling caps, and the gate feed (40 kOhm), the vgb
divider (100 kOhm with 0.6 pF), the mirror gate behind its enable pass device and
the bank plates (40 kOhm) then recovered with time constants of 5 to 17 ns.

Fix in the circuit: gate feed 5 kOhm, vgb divider 8 kOhm with 0.3 pF, plate
bias 10 kOhm, and the enable acts by a clamp on ib, with no pass device. The
slowest mode is estimated at about 7 ns from those resistances and the 2.7 pF
on the gates.

Fix in the bench: all 40 points run in one transient. The first window opens
40 ns after the kick, and vtune then steps up and down through each band, so a
band change leaves vtune where it was. With 8 ns after each vtune step, the table
differed by up to 2.1 MHz (a lag that changes sign with the sweep direction) from
a run with every settling time doubled. The bench therefore waits 11 ns after a
vtune step and 18 ns after a band change, and judges 2.5 ns at the end of each
segment.

These settling times were not compared again with a doubled run. Fitting one
exponential to the 8 ns result gives about 3 ns for the lag, which leaves an
estimated 0.5 MHz at 11 ns.
