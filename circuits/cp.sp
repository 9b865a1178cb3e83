* ==============================================================================
*  cp.sp                cascoded steering charge pump, freeze and preset
* ==============================================================================
.subckt cp up upb dn dnb out freeze preset ib vdd vss

* input wire loads
cw_up     up     vss 3f    $ wire
cw_upb    upb    vss 3f    $ wire
cw_dn     dn     vss 3f    $ wire
cw_dnb    dnb    vss 3f    $ wire
cw_freeze freeze vss 6f    $ wire
cw_preset preset vss 4f    $ wire
cw_ib     ib     vss 10f   $ wire

* switch drive
* Each side is timed from one PFD output only (up, dnb), so the one-stage skew between
* up and upb cannot stretch one pulse and shorten the other (60 ps offset seen).
* inv_1: freeze complement for the gate logic
xfzb   freezeb freeze  vdd vss sg13g2_inv_1
* nand2_1: low for up and not freeze
xaup   upoff   up      freezeb vdd vss sg13g2_nand2_1
* inv_1: complement of upoff
xaupb  upon    upoff   vdd vss sg13g2_inv_1
* nor2_1: high for dn and not freeze
xadn   dnon    dnb     freeze  vdd vss sg13g2_nor2_1
* inv_1: complement of dnon
xadnb  dnoff   dnon    vdd vss sg13g2_inv_1

* make-before-break gate pairs
* Each switch turns off only after its partner is on. A moment with both switches of a
* pair off lets the cascode node jump and dumps its charge into out (85 ps offset seen).
* The NOR pull-up that releases the UP switch is the slowest edge, so it gets two nor2_2
* and the DN pair gets nand2_1; equal drivers left 48 ps of static offset at tt.
* two nor2_2 in parallel: PMOS to out, released only once the dummy switch is on
xgpo   gpout   upon    gpdum   vdd vss sg13g2_nor2_2
xgpo2  gpout   upon    gpdum   vdd vss sg13g2_nor2_2
* nor2_2: PMOS to the dummy, released only once the out switch is on
xgpd   gpdum   upoff   gpout   vdd vss sg13g2_nor2_2
* nand2_1: NMOS to out, released only once the dummy switch is on
xgno   gnout   dnoff   gndum   vdd vss sg13g2_nand2_1
* nand2_1: NMOS to the dummy, released only once the out switch is on
xgnd   gndum   dnon    gnout   vdd vss sg13g2_nand2_1

* NMOS bias, self-cascode stack
* 20 uA unit bottom: 8 um / 0.5 um, wide for a low saturation voltage at 0.3 V
xnb    nbx   ib    vss   vss sg13_lv_nmos w=8u   l=0.5u ng=2
* 20 uA unit top: twice the bottom W/L, 1 um long for output resistance
xnbc   ib    ib    nbx   vss sg13_lv_nmos w=32u  l=1u ng=4

* PMOS bias, fed by four NMOS units
* The UP source's gates load pb with several pF. One 20 uA unit let UP trail DN
* by about 30 ns at power-up, and DN then pulled the dummy to ground.
* 1x NMOS unit bottom, first of four
xnp    npx   ib    vss   vss sg13_lv_nmos w=8u   l=0.5u ng=2
* 1x NMOS unit top
xnpc   pb    ib    npx   vss sg13_lv_nmos w=32u  l=1u ng=4
* second NMOS unit, bottom
xnp2   npx2  ib    vss   vss sg13_lv_nmos w=8u   l=0.5u ng=2
* second NMOS unit, top
xnpc2  pb    ib    npx2  vss sg13_lv_nmos w=32u  l=1u ng=4
* third NMOS unit, bottom
xnp3   npx3  ib    vss   vss sg13_lv_nmos w=8u   l=0.5u ng=2
* third NMOS unit, top
xnpc3  pb    ib    npx3  vss sg13_lv_nmos w=32u  l=1u ng=4
* fourth NMOS unit, bottom
xnp4   npx4  ib    vss   vss sg13_lv_nmos w=8u   l=0.5u ng=2
* fourth NMOS unit, top
xnpc4  pb    ib    npx4  vss sg13_lv_nmos w=32u  l=1u ng=4
* 80 uA PMOS diode top: four 20 uA units, 1 um long for output resistance
xpbc   pb    pb    pbx   vdd sg13_lv_pmos w=192u l=1u ng=32
* 80 uA PMOS diode bottom: four 18 um / 0.5 um units, wide for the vdd - 0.3 V edge
xpb    pbx   pb    vdd   vdd sg13_lv_pmos w=72u  l=0.5u ng=12

* UP source
* 8x PMOS unit bottom, 1.4 % short: cancels the NMOS copy's error so UP equals DN at vdd/2
xpu    pux   pb    vdd   vdd sg13_lv_pmos w=142u l=0.5u ng=24
* 8x PMOS unit top
xpuc   pus   pb    pux   vdd sg13_lv_pmos w=384u l=1u ng=48

* DN sink
* The gate resistor delays DN as much as pb delays UP, so the two rise together
* at power-up. 20 kOhm let DN trail and lifted the dummy 85 mV at tt.
* rppd 1 um wide, 10 kOhm: with the 3 pF of the DN gates, about 30 ns
xrd    ib    ibd   vss   rppd w=1u l=38u b=0
* 8x NMOS unit bottom: 160 uA
xnd    ndx   ibd   vss   vss sg13_lv_nmos w=64u  l=0.5u ng=16
* 8x NMOS unit top
xndc   nds   ibd   ndx   vss sg13_lv_nmos w=256u l=1u ng=32

* steering switches
* PMOS 8 um minimum length: 4 um lost 1 % of UP at 0.9 V
xspo   out   gpout   pus   vdd sg13_lv_pmos w=8u   l=0.13u ng=4
* PMOS to the dummy, same size so the source sees one load
xspd   dum   gpdum   pus   vdd sg13_lv_pmos w=8u   l=0.13u ng=4
* NMOS 4 um minimum length: small drop at the 0.3 V edge
xsno   out   gnout   nds   vss sg13_lv_nmos w=4u   l=0.13u ng=2
* NMOS to the dummy, same size
xsnd   dum   gndum   nds   vss sg13_lv_nmos w=4u   l=0.13u ng=2

* dummy follows out
* Both sources see the same drain voltage whichever way they are steered, so no
* charge is shared at a switch. A fixed dummy at vdd/2 gave static offsets of
* +12, -44 and -74 ps at tt, slow and fast, where vtune sits 31 mV above and 40
* and 72 mV below it. Complementary pairs cover the 0.3 V to vdd - 0.3 V window.
* Each pair's tail is two units. Near vdd/2 both tails run short of headroom,
* and one unit left too little current to slew the dummy back after power-up.
* NMOS pair tail, 20 uA unit: 8 um / 0.5 um bottom
xftnb  ftnx  ib    vss   vss sg13_lv_nmos w=8u   l=0.5u ng=2
* NMOS pair tail top, as the bias unit
xftnt  ftn   ib    ftnx  vss sg13_lv_nmos w=32u  l=1u ng=4
* second NMOS tail unit, bottom
xftnb2 ftnx2 ib    vss   vss sg13_lv_nmos w=8u   l=0.5u ng=2
* second NMOS tail unit, top
xftnt2 ftn   ib    ftnx2 vss sg13_lv_nmos w=32u  l=1u ng=4
* NMOS pair, + input: 4 um / 0.5 um for low offset at 10 uA
xfn1   fd1   out   ftn   vss sg13_lv_nmos w=4u   l=0.5u
* NMOS pair, - input on the dummy
xfn2   dum   dum   ftn   vss sg13_lv_nmos w=4u   l=0.5u
* PMOS mirror load, diode side
xfp1   fd1   fd1   vdd   vdd sg13_lv_pmos w=8u   l=0.5u ng=2
* PMOS mirror load, output side
xfp2   dum   fd1   vdd   vdd sg13_lv_pmos w=8u   l=0.5u ng=2
* PMOS pair tail, 20 uA unit: 18 um / 0.5 um bottom
xftpb  ftpx  pb    vdd   vdd sg13_lv_pmos w=18u  l=0.5u ng=3
* PMOS pair tail top, as the bias unit
xftpt  ftp   pb    ftpx  vdd sg13_lv_pmos w=48u  l=1u ng=8
* second PMOS tail unit, bottom
xftpb2 ftpx2 pb    vdd   vdd sg13_lv_pmos w=18u  l=0.5u ng=3
* second PMOS tail unit, top
xftpt2 ftp   pb    ftpx2 vdd sg13_lv_pmos w=48u  l=1u ng=8
* PMOS pair, + input: 8 um / 0.5 um, matched to the NMOS pair's gm
xfp3   fe1   out   ftp   vdd sg13_lv_pmos w=8u   l=0.5u ng=2
* PMOS pair, - input on the dummy
xfp4   dum   dum   ftp   vdd sg13_lv_pmos w=8u   l=0.5u ng=2
* NMOS mirror load, diode side
xfn3   fe1   fe1   vss   vss sg13_lv_nmos w=4u   l=0.5u
* NMOS mirror load, output side
xfn4   dum   fe1   vss   vss sg13_lv_nmos w=4u   l=0.5u

* mid-supply divider, presets out
* rppd 1 um wide, 5 kOhm each side
xrt    vdd   mid   vss   rppd w=1u l=19u b=0
* rppd bottom half, same as the top
xrb    mid   vss   vss   rppd w=1u l=19u b=0
* 0.5 pF MIM: holds the dummy during steering transients, half of 1 pF for a faster start
xcm    dum   vss   cap_cmim w=18.2u l=18.2u
* preset transmission gate
* inv_1: preset complement for the PMOS half
xprb   presetb preset vdd vss sg13g2_inv_1
* NMOS 2 um: with the PMOS, well below the divider's 2.5 kOhm
xtgn   out   preset  mid vss sg13_lv_nmos w=2u l=0.13u ng=1
* PMOS 4 um, half of the gate
xtgp   out   presetb mid vdd sg13_lv_pmos w=4u l=0.13u ng=2

* wire loads
cw_freezeb freezeb vss 4f   $ wire
cw_presetb presetb vss 3f   $ wire
cw_upon    upon    vss 3f   $ wire
cw_upoff   upoff   vss 3f   $ wire
cw_dnon    dnon    vss 3f   $ wire
cw_dnoff   dnoff   vss 3f   $ wire
cw_gpout   gpout   vss 3f   $ wire
cw_gpdum   gpdum   vss 3f   $ wire
cw_gnout   gnout   vss 3f   $ wire
cw_gndum   gndum   vss 3f   $ wire
cw_pb      pb      vss 10f  $ wire
cw_pus     pus     vss 4f   $ wire
cw_nds     nds     vss 4f   $ wire
cw_mid     mid     vss 4f   $ wire
cw_dum     dum     vss 8f   $ wire
cw_ibd     ibd     vss 6f   $ wire

.ends cp
