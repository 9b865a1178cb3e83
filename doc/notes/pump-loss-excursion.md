# PW_DET: vtune step on a reference loss

With `wide` wired straight to the pump's freeze, the pump bench stops the reference after 16
locked cycles. At tt, `wide` rises 808 ps after DN, and vtune moves by 51.6 mV before the pump
is frozen, just over the 50 mV held for this case. At fast it is 586 ps and 42.0 mV. The time
is the 0.5 ns window plus the latch, the output buffer and the pump's three-gate freeze path.
A shorter window would cut it but would eat into the 90 ps between the PFD's reset overlap
(449 ps) and the flag threshold (554 ps) at tt. It was left as it is and is reported.
