# Divider layout: half-height contacts and gate contacts

Half-height source and drain contacts (diffcov 50) with the Via1 run at one end
failed DRC on the first try.

| Rule        | Where                                     | Cause                                                        |
|-------------|-------------------------------------------|--------------------------------------------------------------|
| V1.c, V1.c1 | Via1 runs past the contacts               | the generator keeps only 5 nm of Metal1 around that part of the run |
| M2.b        | gate straps of every device               | a Via2 between fingers met the generator's Metal2 tabs       |
| pSD.j       | top of every device without a top contact | with topc 0 the ring moves within 0.3 um of the gate         |

Fix: every Via1 run gets a full-width Metal1 strip (0.26 um) drawn by the
script, the gate Via2 sits on the finger nearest the stub, and both gate
contacts stay. The cost of the second gate strap was removed instead by
leaving the ring metal off beside it.

A first strap procedure also stopped the lower strap one strip short, which
left one strip of each device unconnected. LVS caught it (21 devices in the
layout against 13).
