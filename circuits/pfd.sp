* ==============================================================================
*  pfd.sp               tri-state PFD with delayed reset
* ==============================================================================
.subckt pfd ref fb up upb dn dnb vdd vss

* state flops
* kit flop, D tied high: the reset-to-Q of 242 ps sets most of the overlap
xfup   qup  qupb ref vdd rstb vdd vss sg13g2_dfrbp_1
* kit flop, same as the UP side for symmetry
xfdn   qdn  qdnb fb  vdd rstb vdd vss sg13g2_dfrbp_1

* reset path
* nand2_1: both flops set ends the pulse
xrst   rst  qup qdn vdd vss sg13g2_nand2_1
* inv_1 pair: about 45 ps more reset so the slower flop also clears; a dlygate4sd1 pushed the overlap to 490 ps
xdly1  rstn rst  vdd vss sg13g2_inv_1
* second stage of the reset delay
xdly2  rstb rstn vdd vss sg13g2_inv_1

* output buffers
* Q and Q_N paths each get inv_1 then inv_2, so up and upb differ by one internal stage only
xu1    upn  qup  vdd vss sg13g2_inv_1
* inv_2: drives the pump's gate logic and PW_DET
xu2    up   upn  vdd vss sg13g2_inv_2
* inv_1: first stage of the upb path
xub1   upbn qupb vdd vss sg13g2_inv_1
* inv_2: drives the pump's gate logic
xub2   upb  upbn vdd vss sg13g2_inv_2
* inv_1: first stage of the dn path
xd1    dnn  qdn  vdd vss sg13g2_inv_1
* inv_2: drives the pump's gate logic and PW_DET
xd2    dn   dnn  vdd vss sg13g2_inv_2
* inv_1: first stage of the dnb path
xdb1   dnbn qdnb vdd vss sg13g2_inv_1
* inv_2: drives the pump's gate logic
xdb2   dnb  dnbn vdd vss sg13g2_inv_2

* wire loads
cw_qup   qup   vss 3f    $ wire
cw_qdn   qdn   vss 3f    $ wire
cw_qupb  qupb  vss 2.5f  $ wire
cw_qdnb  qdnb  vss 2.5f  $ wire
cw_rst   rst   vss 2.5f  $ wire
cw_rstn  rstn  vss 2.5f  $ wire
cw_rstb  rstb  vss 5f    $ wire
cw_upn   upn   vss 2.5f  $ wire
cw_upbn  upbn  vss 2.5f  $ wire
cw_dnn   dnn   vss 2.5f  $ wire
cw_dnbn  dnbn  vss 2.5f  $ wire

.ends pfd
