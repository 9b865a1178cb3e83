* ==============================================================================
*  lf.sp                passive second-order loop filter
* ==============================================================================
.subckt lf vtune vss

* zero resistor
* rppd 2 um wide, 10.9 kOhm at 260 ohm/sq
xr     vtune mid  vss rppd w=2u l=84.1u b=0

* integrating capacitor
* four 66.15 um squares at 1.5 fF/um2 give 26.3 pF
xc1    mid   vss  cap_cmim w=66.15u l=66.15u m=4

* ripple capacitor
* 38.25 um square gives 2.2 pF
xc2    vtune vss  cap_cmim w=38.25u l=38.25u

* wire loads
cw_mid   mid   vss 20f   $ wire

.ends lf
