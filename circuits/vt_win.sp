* ==============================================================================
*  vt_win.sp            tuning window comparators
* ==============================================================================
.subckt vt_win vtune vt_low vt_high ib vdd vss

* input wire loads
cw_vtune vtune vss 10f  $ wire
cw_ib    ib    vss 10f  $ wire

* threshold divider
* rhigh 1 um wide, 17.5 kOhm: vdd - 0.35 V tap at 20 uA
xrt    vdd   vhi   vss rhigh w=1u l=12.2u b=0
* rhigh 25 kOhm between the taps
xrm    vhi   vlo   vss rhigh w=1u l=17.5u b=0
* rhigh 17.5 kOhm: 0.35 V tap
xrb    vlo   vss   vss rhigh w=1u l=12.2u b=0

* bias
* diode for the 20 uA from BIAS, 1 um long for matching
xnb    ib    ib    vss vss sg13_lv_nmos w=4u l=1u ng=1
* 1x copy: tail of the high comparator
xnt    th    ib    vss vss sg13_lv_nmos w=4u l=1u ng=1
* 1x copy into the PMOS diode
xnp    pb    ib    vss vss sg13_lv_nmos w=4u l=1u ng=1
* PMOS diode, 20 uA
xpb    pb    pb    vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* 1x PMOS copy: tail of the low comparator
xpt    tl    pb    vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* high comparator, NMOS pair for the 0.85 V common mode
* input pair 4 um / 0.5 um: 10 uA each at balance
xh1    ha    vtune th  vss sg13_lv_nmos w=4u l=0.5u ng=1
* reference side of the pair
xh2    ho    vhi   th  vss sg13_lv_nmos w=4u l=0.5u ng=1
* PMOS mirror load, diode side
xh3    ha    ha    vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* PMOS mirror load, output side
xh4    ho    ha    vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* inv_1 pair: squares the slow output and restores the polarity
xhi1   hob   ho    vdd vss sg13g2_inv_1
* second inverter, drives vt_high
xhi2   vt_high hob vdd vss sg13g2_inv_1

* low comparator, PMOS pair for the 0.35 V common mode
* reference side of the pair, 8 um / 0.5 um: twice the NMOS width for hole mobility
xl1    la    vlo   tl  vdd sg13_lv_pmos w=8u l=0.5u ng=2
* input side, so lo rises when vtune falls below vlo
xl2    lo    vtune tl  vdd sg13_lv_pmos w=8u l=0.5u ng=2
* NMOS mirror load, diode side
xl3    la    la    vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* NMOS mirror load, output side
xl4    lo    la    vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* inv_1 pair: squares the slow output
xli1   lob   lo    vdd vss sg13g2_inv_1
* second inverter, drives vt_low
xli2   vt_low lob  vdd vss sg13g2_inv_1

* hysteresis
* About 0.8 uA into the 12.4 kOhm tap moves a threshold by 10 mV once its output is set.
* NMOS copy 0.6 um / 4 um: about 1/27 of the 20 uA unit
xnh    hh    ib     vss vss sg13_lv_nmos w=0.6u l=4u ng=1
* switch: pulls vhi down while vt_high is set
xnhs   vhi   vt_high hh vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* PMOS copy 1.3 um / 4 um: about 1/25 of the 20 uA unit
xph    lh    pb     vdd vdd sg13_lv_pmos w=1.3u l=4u ng=1
* switch: pushes vlo up while vt_low is set
xphs   vlo   lob    lh  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* wire loads
cw_vhi   vhi   vss 4f   $ wire
cw_vlo   vlo   vss 4f   $ wire
cw_pb    pb    vss 4f   $ wire
cw_ho    ho    vss 3f   $ wire
cw_lo    lo    vss 3f   $ wire
cw_hob   hob   vss 2.5f $ wire
cw_lob   lob   vss 2.5f $ wire

.ends vt_win
