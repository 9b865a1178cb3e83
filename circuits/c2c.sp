* ==============================================================================
*  c2c.sp               CML to CMOS clock buffer
* ==============================================================================
.subckt c2c inp inn out vdd vss

* ------------------------------------------------------------------------------
*  Input pair
* ------------------------------------------------------------------------------
* The lane timing is decided where inp and inn cross, by one pair, so the
* common mode and the shape of each input no longer set it. A closed gate
* holds one input high and the other low, which steers the whole tail to one
* side and leaves the output common mode, and with it the loop, where the
* running clock keeps them.
* 37 kOhm: 20 uA reference
Xrref vdd nr vss rhigh w=0.5u l=12.5u b=0
* 2 um / 1 um: reference diode
Xnr nr nr vss vss sg13_lv_nmos w=2u l=1u
* 40x the diode: 800 uA tail, slews the pair's drains at twice the input's rate
Xntl tl nr vss vss sg13_lv_nmos w=80u l=1u ng=16
* 16 um / 0.3 um: 2.5 mV offset sigma, input load near twice the old level shift's
Xn1p xn inp tl vss sg13_lv_nmos w=16u l=0.3u ng=4
* same as the other half
Xn1n xp inn tl vss sg13_lv_nmos w=16u l=0.3u ng=4

* Resistor loads keep the drains light, so the pair gains about 2 within
* 15 ps. Their shared top is driven by the common-mode loop and only the
* common mode sees the source's drain.
* 600 Ohm: +-0.24 V on each side at 800 uA
Xrlp top xn vss rppd w=1u l=2.3u b=0
* same as the other half
Xrln top xp vss rppd w=1u l=2.3u b=0
* 80 um / 0.5 um: 800 uA source with 0.3 V of headroom at slow
Xlt top vc vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
* 100 kOhm: senses the output common mode without loading the pair
Xrsp xp cm vss rhigh w=0.5u l=33u b=0
* same as the other half
Xrsn xn cm vss rhigh w=0.5u l=33u b=0

* second-stage inverters
* 2 um / 4 um: gain near 5 at 2 GHz into the light third stage
Xnp ap xp vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* 2x the NMOS: trip point near vdd / 2
Xpp ap xp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* same as the xp side
Xnn an xn vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* same as the xp side
Xpn an xn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* ------------------------------------------------------------------------------
*  Common-mode loop
* ------------------------------------------------------------------------------
* An OTA drives the load source until cm, the mean of xp and xn, sits at the
* trip point of a shorted copy of the second-stage inverter.
* twice the second-stage inverter, input tied to output: halves its offset
Xntr vt vt vss vss sg13_lv_nmos w=4u l=0.13u ng=4
* 1.5x the NMOS, not 2x: sets cm a little below the trip point, which centres
* the lanes' duty cycle over the corners (53.1 % worst at slow with 2x)
Xptr vt vt vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
* same as the diode: 20 uA tail
Xnot ot nr vss vss sg13_lv_nmos w=2u l=1u
* 8 um / 1 um: input pair, cm on the diode side, 1.4 mV offset sigma
Xnoa oa cm ot vss sg13_lv_nmos w=8u l=1u ng=2
* same as the other input
Xnob vc vt ot vss sg13_lv_nmos w=8u l=1u ng=2
* 1 um / 1 um: mirror load
Xpoa oa oa vdd vdd sg13_lv_pmos w=1u l=1u
* same as the diode
Xpob vc oa vdd vdd sg13_lv_pmos w=1u l=1u
* 1 pF to vdd: dominant pole, and the source's gate follows the supply
Xcc vc vdd cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
*  Gain stages and keepers
* ------------------------------------------------------------------------------
* 1.5 um / 3 um: light load on the second stage, gain at the slow corner
Xn2p mp ap vss vss sg13_lv_nmos w=1.5u l=0.13u
* 2x the NMOS: same ratio as the second stage so the trip points match
Xp2p mp ap vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* same as the inp side
Xn2n mn an vss vss sg13_lv_nmos w=1.5u l=0.13u
* same as the inp side
Xp2n mn an vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* 2 um / 4 um: drives the keepers and the output stage
Xn3p yp mp vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* 2x the NMOS
Xp3p yp mp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* same as the inp side
Xn3n yn mn vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* same as the inp side
Xp3n yn mn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* 1.5 um / 3 um: three quarters of the last gain stage, so the output edge
* takes the mean of both halves' crossings
Xkn1 yn yp vss vss sg13_lv_nmos w=1.5u l=0.13u
* 2x the NMOS
Xkp1 yn yp vdd vdd sg13_lv_pmos w=3u l=0.13u
* mirror of the other keeper
Xkn2 yp yn vss vss sg13_lv_nmos w=1.5u l=0.13u
* mirror of the other keeper
Xkp2 yp yn vdd vdd sg13_lv_pmos w=3u l=0.13u

* ------------------------------------------------------------------------------
*  Output stage and its dummy
* ------------------------------------------------------------------------------
* 2 um / 4 um: drives the driver's first stage
Xno out yp vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* 2x the NMOS
Xpo out yp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* dummy: same load on yn as the output stage puts on yp
Xnd dum yn vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* same as the output stage
Xpd dum yn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
* wire
cw_inp inp vss 4f
* wire
cw_inn inn vss 4f
* wire
cw_nr nr vss 3f
* wire
cw_ap ap vss 3f
* wire
cw_an an vss 3f
* wire
cw_cm cm vss 2.5f
* wire
cw_vc vc vss 3f
* wire
cw_vt vt vss 3.5f
* wire
cw_tl tl vss 3f
* wire
cw_top top vss 3f
* wire
cw_ot ot vss 2f
* wire
cw_oa oa vss 3f
* wire
cw_xp xp vss 3f
* wire
cw_xn xn vss 3f
* wire
cw_mp mp vss 2.5f
* wire
cw_mn mn vss 2.5f
* wire
cw_yp yp vss 3f
* wire
cw_yn yn vss 3f
* wire
cw_dum dum vss 2f
.ends c2c
