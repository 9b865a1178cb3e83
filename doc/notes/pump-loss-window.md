# PW_DET: shorter window for the reference loss

On a reference loss DN stays on until `wide` freezes the pump, and vtune moved 50.5 mV at
tt, 64.8 mV at slow and 41.0 mV at fast, against the 50 mV of design review DR-4. The window
had to stay above the PFD's 449 ps reset overlap at tt, so it could not be cut.

With the PFD's own set-reset cell the overlap is 339 ps at tt, 472 ps at slow and 254 ps at
fast (see the PFD note on the set-reset cell), which leaves room for a shorter window. The
dlygate4sd3_1 of the old window also grows more from tt to slow than the PFD's gates do, so
it was replaced by a chain of buf_1. The flag is now taken from the latch's holdb node
through one inv_2 instead of through a buf_2 on hold, two stages sooner.

The table gives the pump bench's lock case (schematic): the flag threshold, the time from
DN's rise to `wide` on a reference loss, and the peak vtune excursion.

| Window | Corner | Flag | Freeze | Excursion |
|---|---|---|---|---|
| dlygate4sd3_1 and buf_1, old PFD | tt / slow / fast | not kept | not kept | 50.5 / 64.8 / 41.0 mV |
| same window, new PFD | tt | 554 ps | 809 ps | 51.8 mV |
| dlygate4sd3_1 alone | tt / slow | 506 / 706 ps | 741 / 1052 ps | 47.4 / 60.9 mV |
| six buf_1, no wire loads | tt / slow / fast | 481 / 681 / 353 ps | 579 / 815 / 424 ps | 37.0 / 47.2 / 30.4 mV |
| six buf_1 with wire loads | tt | 555 ps | 642 ps | 41.1 mV |
| five buf_1 with wire loads | tt / slow / fast | 481 / 681 / 353 ps | 575 / 809 / 419 ps | 36.7 / 46.8 / 30.1 mV |

The window keeps about 100 ps over the overlap at fast and over 200 ps at slow. The wire
loads (2.5 fF on each node of the chain) add about 15 ps a stage at tt, which is why the
sixth buffer was dropped. Note that during `clear`, `wide` now follows the window's set
signal instead of staying low, because the inverter reads holdb.
