# DTC: insertion delay from the off-state loads

The first cut used eight 16-unit stages, 0.6 um switches and 0.4 fF of bottom-plate wire per unit.
Code 0 took 1.79 ns at tt for a 1.09 ns span. An off unit still loads its stage with the MIM in
series with the switch drain and the bottom-plate wire, which was about half of the switched load.

The line now has five 32-unit stages, 0.15 um switches and 0.2 fF of bottom-plate stub per unit.
Insertion is still 1.5 ns at tt, which is why the input needs the stretcher described in the note
on the code window.
