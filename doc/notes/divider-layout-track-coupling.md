# Divider layout: output track order

The four outputs cross between the latches on Metal5 tracks of one length. In
the first layout the tracks ran side by side (ip, in, qp, qn) with a ground
track at each end. The extracted totals matched within 0.7 %, but their make-up
did not: in coupled 7.8 fF to qp while ip coupled 2.4 fF to qn, and ip and qn
had 5 fF more to ground than in and qp. Coupling between outputs 90 degrees
apart acts on the edges of one phase only, so it adds to the quadrature error.

Fix: a ground track now lies on each side of every output track (pitch
0.46 um, 0.24 um wide). Each output then couples 2.35 to 2.45 fF to each of
the other phases and 26.9 to 27.2 fF to ground (signoff extract, C only).
