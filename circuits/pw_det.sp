* ==============================================================================
*  pw_det.sp            wide pump pulse detector and latch
* ==============================================================================
.subckt pw_det up dn clear wide vdd vss

* input wire loads
cw_up    up    vss 4f    $ wire
cw_dn    dn    vss 4f    $ wire
cw_clear clear vss 4f    $ wire

* delay lines
* dlygate4sd3_1 and buf_1: the window plus the latch set time is just over 0.5 ns
xdu1   upd1 up   vdd vss sg13g2_dlygate4sd3_1
* buf_1 trims the UP delay; a second dlygate4sd3_1 gave 0.85 ns
xdu2   upd  upd1 vdd vss sg13g2_buf_1
* first stage of the DN delay, same as UP
xdd1   dnd1 dn   vdd vss sg13g2_dlygate4sd3_1
* second stage of the DN delay
xdd2   dnd  dnd1 vdd vss sg13g2_buf_1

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
* buf_2: drives the freeze and gate logic
xout   wide  hold  vdd vss sg13g2_buf_2

* wire loads
cw_upd1  upd1  vss 2.5f  $ wire
cw_upd   upd   vss 2.5f  $ wire
cw_dnd1  dnd1  vss 2.5f  $ wire
cw_dnd   dnd   vss 2.5f  $ wire
cw_wupb  wupb  vss 2.5f  $ wire
cw_wdnb  wdnb  vss 2.5f  $ wire
cw_set   set   vss 2.5f  $ wire
cw_hold  hold  vss 3f    $ wire
cw_holdb holdb vss 2.5f  $ wire

.ends pw_det
