* ==============================================================================
*  pw_det.sp            wide pump pulse detector and latch
* ==============================================================================
.subckt pw_det up dn clear wide vdd vss

* input wire loads
cw_up    up    vss 4f    $ wire
cw_dn    dn    vss 4f    $ wire
cw_clear clear vss 4f    $ wire

* delay lines
* Five buf_1 per side with their wire loads set a window of 681 ps at slow and
* 353 ps at fast, about 100 ps above the PFD's reset overlap at fast. A dlygate4sd3_1
* grew too much at slow and left vtune 61 mV off on a reference loss.
* buf_1: first of five on UP
xdu1   upd1  up    vdd vss sg13g2_buf_1
* next buf_1 of the chain
xdu2   upd2  upd1  vdd vss sg13g2_buf_1
* next buf_1 of the chain
xdu3   upd3  upd2  vdd vss sg13g2_buf_1
* next buf_1 of the chain
xdu4   upd4  upd3  vdd vss sg13g2_buf_1
* next buf_1 of the chain
xdu5   upd   upd4  vdd vss sg13g2_buf_1
* buf_1: first of five on DN
xdd1   dnd1  dn    vdd vss sg13g2_buf_1
* next buf_1 of the chain
xdd2   dnd2  dnd1  vdd vss sg13g2_buf_1
* next buf_1 of the chain
xdd3   dnd3  dnd2  vdd vss sg13g2_buf_1
* next buf_1 of the chain
xdd4   dnd4  dnd3  vdd vss sg13g2_buf_1
* next buf_1 of the chain
xdd5   dnd   dnd4  vdd vss sg13g2_buf_1

* window
* nand2_1: low while UP and its delayed copy are both high
xwu    wupb up  upd vdd vss sg13g2_nand2_1
* nand2_1: same on DN
xwd    wdnb dn  dnd vdd vss sg13g2_nand2_1
* nand2_1: set for either side
xset   set  wupb wdnb vdd vss sg13g2_nand2_1

* set-reset latch
* nor2_1 pair: set by the window, cleared by the sequencer, held asynchronously
xlq    hold  clear holdb vdd vss sg13g2_nor2_1
* second half of the latch
xlqb   holdb set   hold  vdd vss sg13g2_nor2_1
* inv_2 from holdb: two stages sooner than a buffer on hold, so the freeze comes
* 134 ps after the window at slow. During clear, wide follows set unlatched.
xout   wide  holdb vdd vss sg13g2_inv_2

* wire loads
cw_upd1  upd1  vss 2.5f  $ wire
cw_upd2  upd2  vss 2.5f  $ wire
cw_upd3  upd3  vss 2.5f  $ wire
cw_upd4  upd4  vss 2.5f  $ wire
cw_upd   upd   vss 2.5f  $ wire
cw_dnd1  dnd1  vss 2.5f  $ wire
cw_dnd2  dnd2  vss 2.5f  $ wire
cw_dnd3  dnd3  vss 2.5f  $ wire
cw_dnd4  dnd4  vss 2.5f  $ wire
cw_dnd   dnd   vss 2.5f  $ wire
cw_wupb  wupb  vss 2.5f  $ wire
cw_wdnb  wdnb  vss 2.5f  $ wire
cw_set   set   vss 2.5f  $ wire
cw_hold  hold  vss 3f    $ wire
cw_holdb holdb vss 2.5f  $ wire

.ends pw_det
