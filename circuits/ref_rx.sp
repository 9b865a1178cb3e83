* ==============================================================================
*  ref_rx.sp            reference input Schmitt receiver
* ==============================================================================
.subckt ref_rx in out vdd vss

* Schmitt inverter
* 2 um: pull-down stack, edge rate on the pad's 200 ps ramp
Xn1 xn in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* same as the lower device
Xn2 y in xn vss sg13_lv_nmos w=2u l=0.13u ng=2
* 0.45 um / 0.5 um: weak feedback sets about 100 mV of hysteresis
Xn3 vdd y xn vss sg13_lv_nmos w=0.45u l=0.5u
* 4 um: 2x the NMOS stack
Xp1 xp in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* same as the upper device
Xp2 y in xp vdd sg13_lv_pmos w=4u l=0.13u ng=2
* 0.9 um / 0.5 um: 2x the NMOS feedback
Xp3 vss y xp vdd sg13_lv_pmos w=0.9u l=0.5u

* output inverter
* 2 um / 4 um: drives the clock tree root and the PFD flop
Xn4 out y vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* 2x the NMOS
Xp4 out y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* wire
cw_in in vss 10f
* wire
cw_y y vss 3f
.ends ref_rx
