* ==============================================================================
*  bias.sp              beta-multiplier current reference
* ==============================================================================
.subckt bias en ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss

* ------------------------------------------------------------------------------
*  Core
* ------------------------------------------------------------------------------
* 4 um / 1 um: diode side, long for low offset
Xn1 nb nb vss vss sg13_lv_nmos w=4u l=1u ng=2
* 4x the diode: sets the loop's beta ratio
Xn2 pb nb rs vss sg13_lv_nmos w=16u l=1u ng=8
* about 5.2 kOhm: 20 uA with the 4x ratio
Xr1 rs vss vss rppd w=1u l=19u b=0
* 8 um / 1 um: mirror onto the diode side
Xp1 nb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* 8 um / 1 um: PMOS diode, the outputs copy it 1:1
Xp2 pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* ------------------------------------------------------------------------------
*  Start-up and enable
* ------------------------------------------------------------------------------
* 0.5 um / 0.13 um: enable inverter
Xnei enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
* 2x the NMOS
Xpei enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
* 1 um: holds pb at vdd while disabled
Xpe1 pb en vdd vdd sg13_lv_pmos w=1u l=0.13u
* 1 um: holds nb at vss while disabled
Xne2 nb enb vss vss sg13_lv_nmos w=1u l=0.13u
* 0.5 um: holds the start-up node low while disabled
Xne3 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* 0.3 um / 10 um: weak pull-up, under 1 uA once running
Xps1 st enb vdd vdd sg13_lv_pmos w=0.3u l=10u
* 2 um: pulls st low once nb has risen
Xns2 st nb vss vss sg13_lv_nmos w=2u l=0.13u
* 1 um: kicks current from pb into nb until st falls
Xns3 pb st nb vss sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------------------
*  Outputs
* ------------------------------------------------------------------------------
* 8 um / 1 um: 1:1 copies of the PMOS diode, 20 uA each
Xo1 ib1 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* same as ib1
Xo2 ib2 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* same as ib1
Xo3 ib3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* same as ib1
Xo4 ib4 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* same as ib1
Xo5 ib5 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* same as ib1
Xo6 ib6 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* same as ib1
Xo7 ib7 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* same as ib1
Xo8 ib8 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
* wire
cw_en en vss 3f
* wire
cw_pb pb vss 7f
* wire
cw_nb nb vss 4f
* wire
cw_st st vss 3f
.ends bias
