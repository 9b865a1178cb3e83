# Divider layout: guard rings cut off from ground

Taking the top and bottom metal off the drive and latch rings also took away
the ring metal on which the old bridges landed. DRC and LVS both passed, since
a ring tap is a wire to the substrate for LVS, but only the clock rings were
still tied to the ground rail in metal. A connectivity check of the Metal1 that
touches the rail found 204 ring contacts against 780 before.

Fix: the bridges now land on the ring sides (both sides of each drive ring),
and the latch rings, which keep their top metal, get a Metal1 corner on each
side that joins the side strip to the top strip. The load resistor rings are
tied through the latch rings as before. With the fix the rail's Metal1 reaches
every ring (568 contacts, fewer than before because the drive rings have no top
or bottom contacts).

The clock rings keep their full metal, because their bottom strips carry the
ground ties. Opening them as well cut ckp by 2.8 fF but left every ring above
the rail untied.
