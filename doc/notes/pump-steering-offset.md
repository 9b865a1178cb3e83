# CP: static phase offset from the steering switches

With vtune held at vdd/2, the first steering pump gave a net charge of 14.7 fC per cycle at
zero phase error, a static offset of -85 ps. Each switch pair was driven from two gates
whose outputs crossed near mid-supply, so both switches of a pair were partly off for tens
of picoseconds. The cascode nodes `pus` and `nds` (several hundred fF of drain area) then
jumped by 70 to 90 mV and dumped that charge into out during the overlap.

The pairs were rebuilt as make-before-break latches (each switch is released only once its
partner is on). That left -60 ps, because the UP side was timed from `upb` on one edge and
from `up` on the other while the PFD's `upb` leads `up` by one stage (about 30 ps). Each side
is now timed from a single PFD output (`up` for UP, `dnb` for DN), which left 48 ps from the
slow NOR pull-up that releases the UP switch. Two nor2_2 in parallel on that gate and nand2_1
on the DN pair bring the offset to about -1 ps at tt (pump bench, schematic).
