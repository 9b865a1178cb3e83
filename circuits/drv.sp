* ==============================================================================
*  drv.sp               lane clock driver into 150 fF
* ==============================================================================
.subckt drv in out vdd vss

* first stage
* 7 um / 14 um: fan-out 3.5 from the buffer, a quarter of the last stage
Xn1 mid in vss vss sg13_lv_nmos w=7u l=0.13u ng=4
* 2x the NMOS: equal rise and fall
Xp1 mid in vdd vdd sg13_lv_pmos w=14u l=0.13u ng=8

* output stage
* 28 um: 20-80 % edges under 40 ps into 150 fF at the slow corner
Xn2 out mid vss vss sg13_lv_nmos w=28u l=0.13u ng=16
* 56 um: rise matched to the fall
Xp2 out mid vdd vdd sg13_lv_pmos w=56u l=0.13u ng=32

* wire
cw_in in vss 3f
* wire
cw_mid mid vss 4f
.ends drv
