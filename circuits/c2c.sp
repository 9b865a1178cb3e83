* ==============================================================================
*  c2c.sp               CML to CMOS clock buffer
* ==============================================================================
.subckt c2c inp inn out vdd vss

* ------------------------------------------------------------------------------
*  Self-biased input inverters
* ------------------------------------------------------------------------------
* 60 fF: 10x the first inverter's gate, under 1 % of the swing lost
Xcp inp ap cap_cmim w=6.3u l=6.3u
* same as the inp side
Xcn inn an cap_cmim w=6.3u l=6.3u
* 2 um / 4 um: gain near 5 at 2 GHz into the light second stage
Xnp xp ap vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* 2x the NMOS: trip point near vdd / 2
Xpp xp ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* 23 kOhm: bias time constant 1.4 ns, far below the clock's 2 GHz
Xrp xp ap vss rppd w=0.5u l=40u b=0
* same as the inp side
Xnn xn an vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* same as the inp side
Xpn xn an vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* same as the inp side
Xrn xn an vss rppd w=0.5u l=40u b=0

* ------------------------------------------------------------------------------
*  DC path for a stopped clock
* ------------------------------------------------------------------------------
* The coupling caps lose the input's DC level, so a gated clock would leave
* both input inverters at their trip points, the output undefined and the
* first pulses after the gate opens distorted by the bias settling. A
* DC-coupled pair steers an 80 uA tail, and PMOS sources return 40 uA to each
* input node, so the low side loses 40 uA and the high side gains 40 uA.
* Through the 23 kOhm bias resistors this clips both inverters and holds
* their inputs about as far from the trip point as the running clock does,
* so the first edge after a rest meets a settled bias. The tail and the
* return are copies of one reference, which keeps the mean current, and so
* the duty cycle, free of the pair's operating point.
* 37 kOhm: 20 uA reference
Xrref vdd nr vss rhigh w=0.5u l=12.5u b=0
* 2 um / 1 um: reference diode
Xnr nr nr vss vss sg13_lv_nmos w=2u l=1u
* 4x the diode: 80 uA tail, long for a high output resistance
Xnt dt nr vss vss sg13_lv_nmos w=8u l=1u ng=2
* The pair's gates take 0.75 of the input through dividers, so the tail node
* sits low enough for the conducting switch to sink from a low input node.
* 6 kOhm: divider top, fast enough to follow the clock's first cycle
Xrgp1 inp gp vss rhigh w=1u l=4u b=0
* 18 kOhm: divider bottom
Xrgp2 gp vss vss rhigh w=1u l=12.3u b=0
* same as the inp divider
Xrgn1 inn gn vss rhigh w=1u l=4u b=0
* same as the inp divider
Xrgn2 gn vss vss rhigh w=1u l=12.3u b=0
* 2 um / 0.26 um: switches the tail between the input nodes
Xndp ap gn dt vss sg13_lv_nmos w=2u l=0.26u
* same as the other half
Xndn an gp dt vss sg13_lv_nmos w=2u l=0.26u
* same as the tail: 80 uA for the return diode
Xnrt dr nr vss vss sg13_lv_nmos w=8u l=1u ng=2
* replica of the switches, so the return source sees the tail's drain voltage
Xnrp pd gp dr vss sg13_lv_nmos w=2u l=0.26u
* same as the other replica switch
Xnrn pd gn dr vss sg13_lv_nmos w=2u l=0.26u
* 16 um / 1 um: return diode, Vsg near the sources' own drop
Xpdd pd pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* 8.3 um: just over half the diode, trimmed for zero mean current into ap
* at tt, slow and fast
Xpsp ap pd vdd vdd sg13_lv_pmos w=8.3u l=1u ng=2
* same as the ap source
Xpsn an pd vdd vdd sg13_lv_pmos w=8.3u l=1u ng=2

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

* 0.5 um / 1 um: a quarter of the last gain stage, pulls the crossings together
Xkn1 yn yp vss vss sg13_lv_nmos w=0.5u l=0.13u
* 2x the NMOS
Xkp1 yn yp vdd vdd sg13_lv_pmos w=1u l=0.13u
* mirror of the other keeper
Xkn2 yp yn vss vss sg13_lv_nmos w=0.5u l=0.13u
* mirror of the other keeper
Xkp2 yp yn vdd vdd sg13_lv_pmos w=1u l=0.13u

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
cw_dt dt vss 2f
* wire
cw_gp gp vss 2f
* wire
cw_gn gn vss 2f
* wire
cw_pd pd vss 2.5f
* wire
cw_dr dr vss 2f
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
