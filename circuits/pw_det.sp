* ==============================================================================
*  pw_det.sp            wide pump pulse detector and latch
* ==============================================================================
* A pulse counts as wide when UP or DN stays on alone, without the other, for
* the delay of its two-inverter line. The reset overlap of the PFD never
* reaches the window, so the threshold can sit well below it. The window sets
* a NAND latch whose output is wide itself, two gates after the line.
.subckt pw_det up dn clear wide vdd vss

* input wire loads
cw_up    up    vss 4f    $ wire
cw_dn    dn    vss 4f    $ wire
cw_clear clear vss 4f    $ wire

* ------------------------------------------------------------------------------
*  Complements
* ------------------------------------------------------------------------------
* UP low: blocks the DN window one inverter after UP rises
xupnp  upn   up    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u
xupnn  upn   up    vss   vss  sg13_lv_nmos w=0.3u l=0.13u
* DN low: blocks the UP window
xdnnp  dnn   dn    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u
xdnnn  dnn   dn    vss   vss  sg13_lv_nmos w=0.3u l=0.13u
* clear low, for the latch
xclnp  clrn  clear vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xclnn  clrn  clear vss   vss  sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
*  Delay lines
* ------------------------------------------------------------------------------
* The line must outlast the complement's inverter by more than the locked phase
* error, because the other side's complement falls one inverter after its rise.
* two minimum inverters on UP
xu1p   ud1   up    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u
xu1n   ud1   up    vss   vss  sg13_lv_nmos w=0.3u l=0.13u
xu2p   upd   ud1   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u
xu2n   upd   ud1   vss   vss  sg13_lv_nmos w=0.3u l=0.13u
* the same on DN
xd1p   dd1   dn    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u
xd1n   dd1   dn    vss   vss  sg13_lv_nmos w=0.3u l=0.13u
xd2p   dnd   dd1   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u
xd2n   dnd   dd1   vss   vss  sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
*  Windows
* ------------------------------------------------------------------------------
* wupb = nand(up, upd, dnn): low while UP has been on alone for the line's delay
xwup1  wupb  up    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u
xwup2  wupb  upd   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xwup3  wupb  dnn   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
* NMOS stack, the delayed input at the top: the nodes below are already low
xwun1  wupb  upd   wux   vss  sg13_lv_nmos w=3u   l=0.13u
xwun2  wux   up    wuy   vss  sg13_lv_nmos w=1.5u l=0.13u
xwun3  wuy   dnn   vss   vss  sg13_lv_nmos w=3u   l=0.13u
* wdnb, the same on DN
xwdp1  wdnb  dn    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u
xwdp2  wdnb  dnd   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xwdp3  wdnb  upn   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xwdn1  wdnb  dnd   wdx   vss  sg13_lv_nmos w=3u   l=0.13u
xwdn2  wdx   dn    wdy   vss  sg13_lv_nmos w=1.5u l=0.13u
xwdn3  wdy   upn   vss   vss  sg13_lv_nmos w=3u   l=0.13u

* ------------------------------------------------------------------------------
*  Latch
* ------------------------------------------------------------------------------
* wide = nand(wupb, wdnb, hold): a window pulls wide up through one PMOS
xlw1   wide  wupb  vdd   vdd  sg13_lv_pmos w=3u   l=0.13u
xlw2   wide  wdnb  vdd   vdd  sg13_lv_pmos w=3u   l=0.13u
xlw3   wide  hold  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
* NMOS stack: wide falls only on a clear, off the timed path
xlwn1  wide  hold  wlx   vss  sg13_lv_nmos w=1.5u l=0.13u
xlwn2  wlx   wupb  wly   vss  sg13_lv_nmos w=1.5u l=0.13u
xlwn3  wly   wdnb  vss   vss  sg13_lv_nmos w=1.5u l=0.13u
* hold = nand(wide, clrn): low keeps wide high until clear
xlh1   hold  wide  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xlh2   hold  clrn  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xlhn1  hold  wide  hlx   vss  sg13_lv_nmos w=1u   l=0.13u
xlhn2  hlx   clrn  vss   vss  sg13_lv_nmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
cw_upn   upn   vss 1.5f  $ wire
cw_dnn   dnn   vss 1.5f  $ wire
cw_clrn  clrn  vss 1.5f  $ wire
cw_ud1   ud1   vss 1f    $ wire
cw_upd   upd   vss 1f    $ wire
cw_dd1   dd1   vss 1f    $ wire
cw_dnd   dnd   vss 1f    $ wire
cw_wupb  wupb  vss 2f    $ wire
cw_wdnb  wdnb  vss 2f    $ wire
cw_hold  hold  vss 1.5f  $ wire
cw_wide  wide  vss 3f    $ wire

.ends pw_det
