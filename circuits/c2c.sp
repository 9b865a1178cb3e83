* ==============================================================================
*  c2c.sp               CML to CMOS clock buffer
* ==============================================================================
.subckt c2c inp inn out vdd vss

* ------------------------------------------------------------------------------
*  Level shift into the input inverters
* ------------------------------------------------------------------------------
* Each input reaches its inverter through R1, bypassed by C1, and a sink draws
* R1 down by the gap between the CML common mode and the trip point. The path
* is DC-coupled, so a gated clock stores no charge and the first edge after a
* rest meets the running bias. The sense resistors Rs to cm form a divider with
* R1, and R1 C1 = Rs C2 keeps it flat from DC to the clock rate.
* 120 fF: C1, about 7x the inverter's input C2
Xcp inp ap cap_cmim w=8.9u l=8.9u
* same as the inp side
Xcn inn an cap_cmim w=8.9u l=8.9u
* 15 kOhm: R1, 0.3 V drop at 20 uA
Xrp inp ap vss rppd w=0.5u l=28.5u b=0
* same as the inp side
Xrn inn an vss rppd w=0.5u l=28.5u b=0
* 100 kOhm: Rs, set for the flattest first pulse at tt, slow and fast
Xrsp ap cm vss rhigh w=0.5u l=33u b=0
* same as the inp side
Xrsn an cm vss rhigh w=0.5u l=33u b=0
* 2 um / 1 um: level-shift sink, 20 uA
Xnsp ap vc vss vss sg13_lv_nmos w=2u l=1u
* same as the inp side
Xnsn an vc vss vss sg13_lv_nmos w=2u l=1u

* input inverters
* 2 um / 4 um: gain near 5 at 2 GHz into the light second stage
Xnp xp ap vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* 2x the NMOS: trip point near vdd / 2
Xpp xp ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* same as the inp side
Xnn xn an vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* same as the inp side
Xpn xn an vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* ------------------------------------------------------------------------------
*  Common-mode loop
* ------------------------------------------------------------------------------
* An OTA drives the sinks until cm, the mean of ap and an, sits at the trip
* point of a shorted copy of the input inverter. A closed gate holds one input
* high and the other low, so cm and the loop do not move while it rests.
* 37 kOhm: 20 uA reference
Xrref vdd nr vss rhigh w=0.5u l=12.5u b=0
* 2 um / 1 um: reference diode
Xnr nr nr vss vss sg13_lv_nmos w=2u l=1u
* same as the input inverter, input tied to output
Xntr vt vt vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* 3 um, not the inverter's 4 um: sets cm a little below the trip point, which
* centres the lanes' duty cycle over the corners (53.1 % worst at slow with 4 um)
Xptr vt vt vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* same as the diode: 20 uA tail
Xnot ot nr vss vss sg13_lv_nmos w=2u l=1u
* 2 um / 1 um: input pair, cm on the diode side
Xnoa oa cm ot vss sg13_lv_nmos w=2u l=1u
* same as the other input
Xnob vc vt ot vss sg13_lv_nmos w=2u l=1u
* 1 um / 1 um: mirror load
Xpoa oa oa vdd vdd sg13_lv_pmos w=1u l=1u
* same as the diode
Xpob vc oa vdd vdd sg13_lv_pmos w=1u l=1u
* 1 pF: dominant pole, a 200 fF cap let the loop ring at the fast corner
Xcc vc vss cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
*  Gain stages and keepers
* ------------------------------------------------------------------------------
* 1.5 um / 3 um: light load on the input inverter, gain at the slow corner
Xn2p mp xp vss vss sg13_lv_nmos w=1.5u l=0.13u
* 2x the NMOS: same ratio as the input inverter so the trip points match
Xp2p mp xp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* same as the inp side
Xn2n mn xn vss vss sg13_lv_nmos w=1.5u l=0.13u
* same as the inp side
Xp2n mn xn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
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
