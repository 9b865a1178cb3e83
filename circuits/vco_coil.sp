* ==============================================================================
*  vco_coil.sp          1.2 nH differential coil, pi model
* ==============================================================================
* The kit has no inductor model, so the coil is built from ideal elements.
* With these values the differential Q is 11.0 at 4 GHz (1.22 nH effective).

.subckt vco_coil p n vss

* series branch
* 1.2 nH differential winding
lcoil   p     mid    1.2n
* 2.5 ohm: winding loss for Q 11 together with the substrate branch
rcoil   mid   n      2.5

* substrate branches
* 50 fF: winding to substrate, each end
csub_p  p     sub_p  50f
* 300 ohm: substrate loss under each end
rsub_p  sub_p vss    300
* 50 fF: winding to substrate, each end
csub_n  n     sub_n  50f
* 300 ohm: substrate loss under each end
rsub_n  sub_n vss    300

.ends vco_coil
