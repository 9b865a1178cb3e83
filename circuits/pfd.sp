* ==============================================================================
*  pfd.sp               tri-state PFD of fast set-reset cells
* ==============================================================================
* The kit flop's reset reaches Q through its master latch in 242 ps, which set
* most of a 449 ps overlap at tt. This edge-triggered set-reset cell clears q in
* two gate delays, and the reset path below sets the overlap on its own.
.subckt pfd_ff clk clrb q qb vdd vss

* arming latch: g4 = nand(g3, clrb), g1 = nand(g4, g2)
* nand2: PMOS 1 um, NMOS pair 1 um, not on the timed path
xg4p1  g4   g3    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
* second PMOS of g4
xg4p2  g4   clrb  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
* g4 NMOS stack, top
xg4n1  g4   g3    g4x  vss  sg13_lv_nmos w=1u   l=0.13u
* g4 NMOS stack, bottom
xg4n2  g4x  clrb  vss  vss  sg13_lv_nmos w=1u   l=0.13u
* g1, same sizes as g4
xg1p1  g1   g4    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
* second PMOS of g1
xg1p2  g1   g2    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
* g1 NMOS stack, top
xg1n1  g1   g4    g1x  vss  sg13_lv_nmos w=1u   l=0.13u
* g1 NMOS stack, bottom
xg1n2  g1x  g2    vss  vss  sg13_lv_nmos w=1u   l=0.13u

* set gate: g2 = nand(g1, clrb, clk), falls on the clock edge
* PMOS 1.5 um: g2 rising is the reset path
xg2p1  g2   g1    vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u
* second PMOS of g2
xg2p2  g2   clrb  vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u
* third PMOS of g2
xg2p3  g2   clk   vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u
* NMOS 2 um, clock at the top: three in series time clk to q
xg2n1  g2   clk   g2x  vss  sg13_lv_nmos w=2u   l=0.13u
* g2 NMOS stack, middle
xg2n2  g2x  clrb  g2y  vss  sg13_lv_nmos w=2u   l=0.13u
* g2 NMOS stack, bottom
xg2n3  g2y  g1    vss  vss  sg13_lv_nmos w=2u   l=0.13u

* lock-out gate: g3 = nand(g2, clk, g4), keeps q low after a reset until clk falls
* PMOS 1 um, not on the timed path
xg3p1  g3   g2    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
* second PMOS of g3
xg3p2  g3   clk   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
* third PMOS of g3
xg3p3  g3   g4    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
* g3 NMOS stack, top
xg3n1  g3   g2    g3x  vss  sg13_lv_nmos w=1.2u l=0.13u
* g3 NMOS stack, middle
xg3n2  g3x  clk   g3y  vss  sg13_lv_nmos w=1.2u l=0.13u
* g3 NMOS stack, bottom
xg3n3  g3y  g4    vss  vss  sg13_lv_nmos w=1.2u l=0.13u

* output latch: q = nand(g2, qb), qb = nand(q, clrb, g3)
* PMOS 2 um: q rising is the clk to q path
xqp1   q    g2    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
* second PMOS of q
xqp2   q    qb    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
* NMOS 2 um: q falling ends the pulse
xqn1   q    g2    qx   vss  sg13_lv_nmos w=2u   l=0.13u
* q NMOS stack, bottom
xqn2   qx   qb    vss  vss  sg13_lv_nmos w=2u   l=0.13u
* PMOS 2 um: qb rising starts the reset of q
xqbp1  qb   q     vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
* second PMOS of qb, on clrb: the reset input
xqbp2  qb   clrb  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
* third PMOS of qb
xqbp3  qb   g3    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
* qb NMOS stack, top
xqbn1  qb   q     qby  vss  sg13_lv_nmos w=2u   l=0.13u
* qb NMOS stack, middle
xqbn2  qby  clrb  qbz  vss  sg13_lv_nmos w=2u   l=0.13u
* qb NMOS stack, bottom
xqbn3  qbz  g3    vss  vss  sg13_lv_nmos w=2u   l=0.13u

* wire loads
cw_g1  g1   vss 1f    $ wire
cw_g2  g2   vss 1.5f  $ wire
cw_g3  g3   vss 1f    $ wire
cw_g4  g4   vss 1f    $ wire

.ends pfd_ff


.subckt pfd ref fb up upb dn dnb vdd vss

* state cells
* edge-triggered set-reset cell, set by ref
xfup   ref  rstb qup  qupb vdd vss pfd_ff
* same cell, set by fb
xfdn   fb   rstb qdn  qdnb vdd vss pfd_ff

* reset path
* nand2_2 straight to the cells: the reset stays low until q falls, longer than
* the two gate delays the cells need to lock out. A nand2_1 took 200 ps into
* the six reset gates and gave a 446 ps overlap at tt.
xrst   rstb qup qdn vdd vss sg13g2_nand2_2

* output buffers
* upb and dnb come from q through one inverter, never from qb, because the
* cell's qb falls late and rises early. The pump times DN from dnb, and qb
* made its pulse 170 ps shorter than UP's.
* inv_1: first stage of the up path
xu1    upn  qup  vdd vss sg13g2_inv_1
* inv_2: drives the pump's gate logic and PW_DET
xu2    up   upn  vdd vss sg13g2_inv_2
* inv_2: upb, one stage ahead of up
xub    upb  qup  vdd vss sg13g2_inv_2
* inv_1: first stage of the dn path
xd1    dnn  qdn  vdd vss sg13g2_inv_1
* inv_2: drives the pump's gate logic and PW_DET
xd2    dn   dnn  vdd vss sg13g2_inv_2
* inv_2: dnb, one stage ahead of dn
xdb    dnb  qdn  vdd vss sg13g2_inv_2

* wire loads
cw_qup   qup   vss 3f    $ wire
cw_qdn   qdn   vss 3f    $ wire
cw_qupb  qupb  vss 2.5f  $ wire
cw_qdnb  qdnb  vss 2.5f  $ wire
cw_rstb  rstb  vss 5f    $ wire
cw_upn   upn   vss 2.5f  $ wire
cw_dnn   dnn   vss 2.5f  $ wire

.ends pfd
