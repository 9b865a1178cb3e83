* ==============================================================================
*  cml_div2.sp          static CML master-slave divide-by-two
* ==============================================================================
* The clock devices are gate biased without a tail source, after the divider of
* "On the VCO/Frequency Divider Interface in Cryogenic CMOS PLL for Quantum
* Computing Applications", Section 5.2. Their gates mirror the ib diode through
* the bias feed, so the divider current follows the bias current. f_SO is set by
* the drain capacitance (Equations 19 and 30 there) and moves once drawn.
* The wire loads come from the extracted layout. The tank route to inp and inn,
* about 50 um and 10 fF each, is carried by synth_core and the tank benches.
.subckt cml_div2 inp inn ip in qp qn ib vdd vss

* ------------------------------------------------------------------------------
*  Gate bias and AC coupling
* ------------------------------------------------------------------------------
* 1/100 of a latch's clock devices: about 2.4 mA a latch at rest. Raised
* from 1/80 with the loads cut to 180 Ohm, so the swing holds and f_SO
* comes back to about 2.07 GHz on the drawn cell's output load.
xmbias   ib    ib    vss   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
* 10 kOhm with 0.6 pF: 26 MHz filter on the mirror gate
xrfilt   ib    vbf   vss        rppd         w=0.5u  l=19u
xcbias   vbf   vss              cap_cmim     w=20u   l=20u
* 10 kOhm feed, far above the tank impedance
xrbiasp  vbf   ckp   vss        rppd         w=0.5u  l=19u
xrbiasn  vbf   ckn   vss        rppd         w=0.5u  l=19u
* The coupling caps and the clock gates divide the tank swing. At 150 fF
* (from 75 fF) the gates see more of it, which cuts the quadrature error
* from the clock devices' mismatch by about 30 %. The class-AB current rises.
xccp     inp   ckp              cap_cmim     w=10u   l=10u
xccn     inn   ckn              cap_cmim     w=10u   l=10u

* ------------------------------------------------------------------------------
*  Master latch (transparent while ckp is high), outputs I
* ------------------------------------------------------------------------------
* The latch side carries more current than the drive side to keep the latch
* loop gain above 1 at rest, so the cell self-oscillates at every corner.
* drive-side clock device, 0.85 mA at rest
xmc1     md    ckp   vss   vss  sg13_lv_nmos w=26u   l=0.13u ng=8
* latch-side clock device, 1.1 mA at rest
xmc2     ml    ckn   vss   vss  sg13_lv_nmos w=34u   l=0.13u ng=8
* drive pair, minimum length for speed
xmd1     in    qn    md    vss  sg13_lv_nmos w=16u   l=0.13u ng=8
xmd2     ip    qp    md    vss  sg13_lv_nmos w=16u   l=0.13u ng=8
* latch pair, 3x the drive pair: sets f_SO near 2 GHz (W_D / W_L in Eq. 19)
xml1     in    ip    ml    vss  sg13_lv_nmos w=48u   l=0.13u ng=16
xml2     ip    in    ml    vss  sg13_lv_nmos w=48u   l=0.13u ng=16

* ------------------------------------------------------------------------------
*  Slave latch (transparent while ckn is high), outputs Q
* ------------------------------------------------------------------------------
* same as the master
xmc3     sd    ckn   vss   vss  sg13_lv_nmos w=26u   l=0.13u ng=8
xmc4     sl    ckp   vss   vss  sg13_lv_nmos w=34u   l=0.13u ng=8
xmd3     qn    ip    sd    vss  sg13_lv_nmos w=16u   l=0.13u ng=8
xmd4     qp    in    sd    vss  sg13_lv_nmos w=16u   l=0.13u ng=8
xml3     qn    qp    sl    vss  sg13_lv_nmos w=48u   l=0.13u ng=16
xml4     qp    qn    sl    vss  sg13_lv_nmos w=48u   l=0.13u ng=16

* ------------------------------------------------------------------------------
*  Loads
* ------------------------------------------------------------------------------
* 180 Ohm: f_SO scales with 1 / (R C), and the drawn outputs carry about
* 30 fF of wiring, so the loads drop from 225 Ohm and the current rises.
* Drawn 4 um wide (from 2 um) with the same resistance, because the load
* mismatch set half the quadrature spread. The longer body makes up for the
* lower end resistance.
xrlip    vdd   ip    vss        rppd         w=4u    l=2.59u
xrlin    vdd   in    vss        rppd         w=4u    l=2.59u
xrlqp    vdd   qp    vss        rppd         w=4u    l=2.59u
xrlqn    vdd   qn    vss        rppd         w=4u    l=2.59u

.ends cml_div2
