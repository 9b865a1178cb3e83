* ==============================================================================
*  amp_det.sp           VCO amplitude detector
* ==============================================================================
* The trip level is the offset I*roff between the reference follower and the
* rectifier bias, plus the rectifier's own peak loss. roff is a kit resistor fed
* from the ib mirror, so the level follows the bias current and the sheet.
.subckt amp_det inp inn amp_ok ib vdd vss

* ------------------------------------------------------------------------------
*  Bias
* ------------------------------------------------------------------------------
* 20 uA diode, long for mirror matching
xmn0     ib    ib    vss   vss  sg13_lv_nmos w=2u    l=1u
* 20 uA into the PMOS reference
xmn1     pb    ib    vss   vss  sg13_lv_nmos w=2u    l=1u
* PMOS reference diode, 20 uA
xmp0     pb    pb    vdd   vdd  sg13_lv_pmos w=4u    l=1u
* 10 uA into the offset string
xmp1     vhi   pb    vdd   vdd  sg13_lv_pmos w=2u    l=1u

* ------------------------------------------------------------------------------
*  Offset string
* ------------------------------------------------------------------------------
* 3 kOhm: 30 mV between the reference and the rectifier bias. With the
* comparator's own lean it holds amp_ok low by about six sigma of mismatch.
xroff    vhi   vr    vss        rppd         w=0.5u  l=5.6u
* replica of one rectifier, half its width at half its rest current
xmrep    vr    vr    vbase vss  sg13_lv_nmos w=4u    l=0.3u
* 25 kOhm: lifts the followers 0.25 V above vss for the sinks
xrbase   vbase vss   vss        rhigh        w=0.5u  l=9u
* 0.18 pF: keeps the tank's common mode off the bias
xcvr     vr    vss              cap_cmim     w=11u   l=11u

* ------------------------------------------------------------------------------
*  Rectifier
* ------------------------------------------------------------------------------
* 100 fF coupling: passes 85 % of the tank swing to the followers
xcap     inp   gp               cap_cmim     w=8u    l=8u
xcan     inn   gn               cap_cmim     w=8u    l=8u
* 100 kOhm bias feed, 12 MHz corner with the coupling caps
xrgp     vr    gp    vss        rhigh        w=0.5u  l=37u
xrgn     vr    gn    vss        rhigh        w=0.5u  l=37u
* followers share pk: it rides the higher of the two peaks
xmr1     vdd   gp    pk    vss  sg13_lv_nmos w=8u    l=0.3u
xmr2     vdd   gn    pk    vss  sg13_lv_nmos w=8u    l=0.3u
* 40 uA sink, 20 uA per follower at rest
xms1     pk    ib    vss   vss  sg13_lv_nmos w=4u    l=1u
* 50 fF hold: the sink pulls pk down at 0.8 V/ns, faster than the tank decays
* (2 Q / omega, 0.86 ns), and the ripple at full swing is still under 30 mV.
* 0.5 pF held amp_ok for 6.2 ns after the decaying envelope passed the trip.
xcpk     pk    vss              cap_cmim     w=5.7u  l=5.7u

* ------------------------------------------------------------------------------
*  Reference follower
* ------------------------------------------------------------------------------
* same device as one rectifier follower
xmr3     vdd   vhi   pr    vss  sg13_lv_nmos w=8u    l=0.3u
* 20 uA sink, as one rectifier follower at rest
xms2     pr    ib    vss   vss  sg13_lv_nmos w=2u    l=1u
* 0.18 pF: filters the reference
xcpr     pr    vss              cap_cmim     w=11u   l=11u

* ------------------------------------------------------------------------------
*  Comparator
* ------------------------------------------------------------------------------
* 80 uA tail, nominal: the overdrive near the trip is only a few mV
xmp2     ct    pb    vdd   vdd  sg13_lv_pmos w=16u   l=1u
* PMOS pair: inputs sit near 0.35 V
xmp3     oa    pk    ct    vdd  sg13_lv_pmos w=4u    l=0.5u
xmp4     ob    pr    ct    vdd  sg13_lv_pmos w=4u    l=0.5u
* Mirror load. At 2/0.26 um its offset, referred to the input, had a sigma about
* as large as the 15 mV offset string then, so it is four times the area at the
* same W/L.
xmn5     oa    oa    vss   vss  sg13_lv_nmos w=4u    l=0.5u
xmn6     ob    oa    vss   vss  sg13_lv_nmos w=4u    l=0.5u

* ------------------------------------------------------------------------------
*  Output buffer
* ------------------------------------------------------------------------------
* first inverter on the comparator node
xmn7     ox    ob    vss   vss  sg13_lv_nmos w=1u    l=0.13u
xmp7     ox    ob    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u
* drives one logic input and its route
xmn8     amp_ok ox   vss   vss  sg13_lv_nmos w=1u    l=0.13u
xmp8     amp_ok ox   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
* tank route, about 40 um
cw_inp   inp   vss   8f   $ wire
cw_inn   inn   vss   8f   $ wire
cw_gp    gp    vss   2.5f $ wire
cw_gn    gn    vss   2.5f $ wire
cw_ib    ib    vss   4f   $ wire
cw_pb    pb    vss   3.5f $ wire
cw_vhi   vhi   vss   2.5f $ wire
cw_vr    vr    vss   2.5f $ wire
cw_pk    pk    vss   2.5f $ wire
cw_pr    pr    vss   2.5f $ wire
cw_oa    oa    vss   3f   $ wire
cw_ob    ob    vss   3f   $ wire
cw_ox    ox    vss   3f   $ wire

.ends amp_det
