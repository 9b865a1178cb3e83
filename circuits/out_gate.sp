* ==============================================================================
*  out_gate.sp          CML clock gate with retimed enable
* ==============================================================================
.subckt out_gate inp inn outp outn en ib vdd vss

* ------------------------------------------------------------------------------
*  CML AND
* ------------------------------------------------------------------------------
* tail and swing loop
* The tail is set by a loop, not mirrored from ib, because ib runs from 13 uA
* at ss, 1.14 V and -40 C to 32 uA at ff, 1.14 V and 125 C, and a mirrored tail
* left the lanes there too little swing to restore. A replica of the load at an
* eighth of the current is held at a drop of 0.55 vdd. Its midpoint is compared
* with 0.725 vdd, where the NMOS input pair keeps its headroom at ss and -40 C.
* At 0.6 vdd the lanes ran at 51.0 % duty at the slow corner, past 50 +- 1 %.
* 40 um: 0.95 mA at tt
Xntl src vbt vss vss sg13_lv_nmos w=40u l=0.5u ng=8
* 0.6 pF: the loop's dominant pole. It also holds vbt against the ripple at the
* output frequency that the flop-clock pair puts on ib, which would otherwise
* set the tail apart in the two half cycles.
Xcbf vbt vss cap_cmim w=20u l=20u

* replica: 5.55 kOhm in two halves, eight times the load, over the on switch,
* clock device and an eighth of the tail
Xrra vdd rm vss rppd w=0.5u l=5.19u b=0
* same as the upper half
Xrrb rm rr vss rppd w=0.5u l=5.19u b=0
* 1.25 um: an eighth of the enable switch, held on
Xnrs rr vdd rc vss sg13_lv_nmos w=1.25u l=0.13u
* an eighth of the clock device, held on
Xnrc rc vdd rs vss sg13_lv_nmos w=1.25u l=0.13u
* an eighth of the tail
Xnrt rs vbt vss vss sg13_lv_nmos w=5u l=0.5u

* reference at 0.725 vdd, the replica's midpoint at the wanted drop
* 49 kOhm: 7 uA with the lower leg
Xrvt vdd vref vss rhigh w=0.5u l=15u b=0
* 129 kOhm: 29/11 of the upper leg
Xrvb vref vss vss rhigh w=0.5u l=39.7u b=0

* OTA on ib
* diode for the 20 uA from the bias block
Xnib ib ib vss vss sg13_lv_nmos w=1u l=0.5u
* same as the diode: 20 uA tail
Xnot otail ib vss vss sg13_lv_nmos w=1u l=0.5u
* 4 um / 0.5 um: input on the replica's midpoint
Xnoa oa rm otail vss sg13_lv_nmos w=4u l=0.5u
* same, on the reference; drives vbt up when the replica's drop is short
Xnob vbt vref otail vss sg13_lv_nmos w=4u l=0.5u
* 2 um / 0.5 um: mirror diode
Xpoa oa oa vdd vdd sg13_lv_pmos w=2u l=0.5u
* same as the diode
Xpob vbt oa vdd vdd sg13_lv_pmos w=2u l=0.5u

* clock pair
* 10 um: steers 1 mA with 0.4 V differential peak
Xnckp xp inp src vss sg13_lv_nmos w=10u l=0.13u ng=4
* same as the other half
Xnckn xn inn src vss sg13_lv_nmos w=10u l=0.13u ng=4

* enable steering above the inp half
* The steering pair only carries current while inp is high, so it may switch
* at any time in the low phase without touching the outputs.
* 10 um: switch at 0.8 mA with its gate at vdd
Xnen outn ens xp vss sg13_lv_nmos w=10u l=0.13u ng=4
* same as the enable switch, sends the inp half into outp while disabled
Xndp outp ensb xp vss sg13_lv_nmos w=10u l=0.13u ng=4
* same as the enable switch, always on, keeps the two halves alike
Xnsy outp ensr xn vss sg13_lv_nmos w=10u l=0.13u ng=4
* same as the dump switch, always off, gives outn the same drain load as outp
Xnso outn vss xn vss sg13_lv_nmos w=10u l=0.13u ng=4

* loads
* 694 Ohm: 0.66 V drop at tt
Xrlp vdd outp vss rppd w=2u l=5.1u b=0
* same as the other half
Xrln vdd outn vss rppd w=2u l=5.1u b=0

* ------------------------------------------------------------------------------
*  CMOS clock for the flops
* ------------------------------------------------------------------------------
* A DC-coupled, mirror-loaded pair whose output ck rises as inp falls. The
* whole path from the falling edge of inp to the steering switch must fit in
* the low half period at the slow corner, so ck drives the flops directly.
* 20x the diode: 400 uA tail, slews ck in under 40 ps
Xnct ctail ib vss vss sg13_lv_nmos w=20u l=0.5u ng=4
* 6 um: steers the tail with 0.4 V differential peak
Xnda da inn ctail vss sg13_lv_nmos w=6u l=0.13u ng=2
* same as the other half
Xndb ck inp ctail vss sg13_lv_nmos w=6u l=0.13u ng=2
* 8 um: mirror diode, low Vsg keeps the pair in saturation
Xpda da da vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* same as the diode
Xpdb ck da vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* dummy clock pair
* A mirror image of the clock pair with its inputs swapped gives inn the same
* Miller load as inp. Without it the divider's outputs were loaded unevenly and
* each of I and Q moved about 0.2 deg against its complement.
* same as the clock pair's tail
Xnxt xtail ib vss vss sg13_lv_nmos w=20u l=0.5u ng=4
* same as Xnda, on inp
Xnxa xa inp xtail vss sg13_lv_nmos w=6u l=0.13u ng=2
* same as Xndb, on inn
Xnxb ckx inn xtail vss sg13_lv_nmos w=6u l=0.13u ng=2
* same as the mirror diode
Xpxa xa xa vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* same as the mirror output
Xpxb ckx xa vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* 4.5 um / 3 um: the gate widths that ck drives, so ckx swings like ck
Xnxl xl ckx vss vss sg13_lv_nmos w=4.5u l=0.13u
* the PMOS widths on ck
Xpxl xl ckx vdd vdd sg13_lv_pmos w=3u l=0.13u

* ------------------------------------------------------------------------------
*  Enable retiming
* ------------------------------------------------------------------------------
* Two inverting TSPC flops on ck. The steering pair must settle while inp is
* low, so the path from the falling edge of inp through ck, the second flop
* and two inverters is the gate's critical timing.

* Only the second flop is timing-critical, so the first one runs on a
* buffered copy of ck that keeps its load off the fast clock.
* 0.5 um / 1 um: light load on ck
Xnb1 ckm ck vss vss sg13_lv_nmos w=0.5u l=0.13u
* 2x the NMOS
Xpb1 ckm ck vdd vdd sg13_lv_pmos w=1u l=0.13u
* 1 um / 2 um: drives the first flop's clock
Xnb2 ckd ckm vss vss sg13_lv_nmos w=1u l=0.13u
* 2x the NMOS
Xpb2 ckd ckm vdd vdd sg13_lv_pmos w=2u l=0.13u

* input inverter, so that q2 comes out as the complement of en
* 0.5 um / 1 um: logic input
Xnei enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
* 2x the NMOS
Xpei enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* first flop
* 1 um: input stage
Xp1a f1a enb vdd vdd sg13_lv_pmos w=1u l=0.13u
* 1 um: clocked pull-up of the input stage
Xp1b f1x ckd f1a vdd sg13_lv_pmos w=1u l=0.13u
* 0.5 um: input stage pull-down
Xn1a f1x enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* 1 um: precharge
Xp1c f1y ckd vdd vdd sg13_lv_pmos w=1u l=0.13u
* 1 um: evaluate stack
Xn1b f1y f1x f1b vss sg13_lv_nmos w=1u l=0.13u
* 1 um: evaluate stack
Xn1c f1b ckd vss vss sg13_lv_nmos w=1u l=0.13u
* 1 um: output pull-up
Xp1d q1 f1y vdd vdd sg13_lv_pmos w=1u l=0.13u
* 1 um: output stack
Xn1d q1 ckd f1c vss sg13_lv_nmos w=1u l=0.13u
* 1 um: output stack
Xn1e f1c f1y vss vss sg13_lv_nmos w=1u l=0.13u

* second flop
* same as the first flop
Xp2a f2a q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
* same as the first flop
Xp2b f2x ck f2a vdd sg13_lv_pmos w=1u l=0.13u
* same as the first flop
Xn2a f2x q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* same as the first flop
Xp2c f2y ck vdd vdd sg13_lv_pmos w=1u l=0.13u
* 2 um: fast evaluate into the large output stage
Xn2b f2y f2x f2b vss sg13_lv_nmos w=2u l=0.13u
* 2 um: fast evaluate
Xn2c f2b ck vss vss sg13_lv_nmos w=2u l=0.13u
* 2 um: drives the 6 um enable inverter
Xp2d q2 f2y vdd vdd sg13_lv_pmos w=2u l=0.13u
* 2 um: output stack, matched to the pull-up
Xn2d q2 ck f2c vss sg13_lv_nmos w=2u l=0.13u
* 2 um: output stack
Xn2e f2c f2y vss vss sg13_lv_nmos w=2u l=0.13u

* static drive for the steering pair
* 2 um / 4 um: holds ens at the rails, since ripple on the enable switch's
* gate would reach the outputs
Xnse ens q2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* 2x the NMOS
Xpse ens q2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* 2 um / 4 um: same for the dump switch
Xnsb ensb ens vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* 2x the NMOS
Xpsb ensb ens vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* Xnsy's gate is driven by a replica of the enable driver, held on, because
* ens carries ripple coupled back from xp. With Xnsy's gate at vdd that
* ripple reached the inp half only and set the complement lanes up to 1 deg
* early at slow.
* same as the enable driver
Xnsr ensr vss vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* same as the enable driver
Xpsr ensr vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
* wire
cw_inp inp vss 4f
* wire
cw_inn inn vss 4f
* wire
cw_ib ib vss 10f
* wire
cw_vbt vbt vss 2f
* wire
cw_rm rm vss 2f
* wire
cw_rr rr vss 2f
* wire
cw_vref vref vss 2f
* wire
cw_oa oa vss 2f
* wire
cw_otail otail vss 1.5f
* wire
cw_en en vss 4f
* wire
cw_xp xp vss 2f
* wire
cw_xn xn vss 2f
* wire
cw_da da vss 2.5f
* wire
cw_src src vss 3f
* wire
cw_ck ck vss 5f
* wire
cw_q1 q1 vss 2.5f
* wire
cw_ckm ckm vss 2.5f
* wire
cw_ckd ckd vss 4f
* wire
cw_q2 q2 vss 2.5f
* wire
cw_ens ens vss 3f
* wire
cw_enb enb vss 2.5f
* wire
cw_ensb ensb vss 3f
* wire
cw_ensr ensr vss 3f
* wire
cw_xa xa vss 2.5f
* wire
cw_ckx ckx vss 5f
.ends out_gate
