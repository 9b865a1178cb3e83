* ==============================================================================
*  vco.sp               LC VCO core with MIM band bank
* ==============================================================================

.subckt vco outp outn vtune b0 b1 b2 en ib vdd vss

* ------------------------------------------------------------------------------
*  Cross-coupled pairs
* ------------------------------------------------------------------------------
* 96 um at L 0.3: 0.48 V gate drive at 1.2 mA, so the tail keeps 0.2 V
xmnp   outp  outn  tail  vss   sg13_lv_nmos  w=96u   l=0.3u   ng=32
xmnn   outn  outp  tail  vss   sg13_lv_nmos  w=96u   l=0.3u   ng=32
* 192 um: 0.52 V gate drive at 1.2 mA, sets the tank common mode
xmpp   outp  outn  vdd   vdd   sg13_lv_pmos  w=192u  l=0.13u  ng=64
xmpn   outn  outp  vdd   vdd   sg13_lv_pmos  w=192u  l=0.13u  ng=64

* ------------------------------------------------------------------------------
*  Tail and enable
* ------------------------------------------------------------------------------
* diode: sinks the 20 uA reference. L 0.6 um gives four times the gate area of
* 0.3 um and so a quarter of the flicker noise that the mirror multiplies.
xmdio  ib    ib    vss   vss   sg13_lv_nmos  w=2.4u  l=0.6u
* 117x the diode: 2.2 mA while oscillating, for 0.8 V swing with the loads. At
* L 0.6 um the tail loses less to its low drain voltage, so 122 gave 4.6 % more.
xmtl   tail  ibf   vss   vss   sg13_lv_nmos  w=2.4u  l=0.6u   m=117
* 200 kOhm and 10 pF: 72 kHz low-pass against the noise of the diode and the
* bias block. Starting the oscillation moves charge onto the tail's gate, which
* the resistor takes microseconds to return, so the capacitor is sized to hold
* that step to about 2 % of the tail current.
xrfl   ib    ibf   vss         rhigh         w=0.5u  l=73.5u
xcfl   ibf   vss               cap_cmim      w=81.6u l=81.6u
* clamp: pulls the tail's gate down while en is low
xmoff  ibf   enb   vss   vss   sg13_lv_nmos  w=1u    l=0.13u
* minimum inverter: drives the clamp
xmpen  enb   en    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u
xmnen  enb   en    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
*  Fast start
* ------------------------------------------------------------------------------
* Through the resistor the filter would charge in microseconds. For about 1 us
* after en rises, eight replica diodes fed with eight times the reference hold
* the tail's gate at the diode's voltage instead.

* one-shot: 1 pF and 1.2 MOhm
xcfs   en    fs                cap_cmim      w=25.8u l=25.8u
xrfs   fs    vss   vss         rhigh         w=0.5u  l=441u
* two minimum inverters: square the one-shot's decay. A slow release let the
* 8x copies unbalance and charged the tail's gate 20 mV high.
xmpf1  fsb   fs    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u
xmnf1  fsb   fs    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmpf2  fsd   fsb   vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u
xmnf2  fsd   fsb   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
* 8x the diode: 160 uA into the PMOS mirror
xmbn   pd    ib    bs    vss   sg13_lv_nmos  w=2.4u  l=0.6u   m=8
xmbs   bs    fsd   vss   vss   sg13_lv_nmos  w=16u   l=0.13u
* 12.4 um: puts pd at the diode's voltage, so both 8x copies see the same drain
xmbp   pd    pd    vdd   vdd   sg13_lv_pmos  w=12.4u l=0.5u
xmbm   ibf   pd    vdd   vdd   sg13_lv_pmos  w=12.4u l=0.5u
* pull-up: turns the mirror off on the switches' edge. Its strength sets the
* release step on ibf, +3 mV at 1u/0.5u and -5 mV at 2u/0.13u, +1 mV here.
xmbu   pd    fsd   vdd   vdd   sg13_lv_pmos  w=1.3u  l=0.3u
* replica diodes on the tail's gate, switched like xmbn
xmrd   ibf   ibf   rs    vss   sg13_lv_nmos  w=2.4u  l=0.6u   m=8
xmrs   rs    fsd   vss   vss   sg13_lv_nmos  w=16u   l=0.13u

* ------------------------------------------------------------------------------
*  Fixed tank capacitance
* ------------------------------------------------------------------------------
* 0.51 pF differential: centres the band table on 4 GHz
xcfix  outp  outn              cap_cmim      w=18.4u l=18.4u

* ------------------------------------------------------------------------------
*  Varactor
* ------------------------------------------------------------------------------
* The gates are AC coupled and biased at 0.85 vdd, so the C-V step falls near
* mid window. Frequency rises with vtune.

* 1.2 pF: coupling, 2.6x the varactor maximum
xccvp  outp  gp                cap_cmim      w=28u   l=28u
xccvn  outn  gn                cap_cmim      w=28u   l=28u
* 30 um2 of gate for 250 MHz/V. Parallel single-finger devices are used
* because the kit's RF model puts a fixed gate resistance in every instance.
xmvp   vtune gp    vtune vss   sg13_lv_nmos  w=4u    l=0.3u   m=25 rfmode=1
xmvn   vtune gn    vtune vss   sg13_lv_nmos  w=4u    l=0.3u   m=25 rfmode=1
* 5 kOhm: gate bias feed, 30x the tank impedance
xrvp   gp    vgb   vss         rhigh         w=0.5u  l=1.7u
xrvn   gn    vgb   vss         rhigh         w=0.5u  l=1.7u
* 0.85 vdd divider, 8 kOhm
xrgt   vdd   vgb   vss         rhigh         w=1u    l=0.73u
xrgb   vgb   vss   vss         rhigh         w=1u    l=4.7u
* 0.3 pF: 2f ripple on vgb
xcgb   vgb   vss               cap_cmim      w=14u   l=14u

* ------------------------------------------------------------------------------
*  Band bank
* ------------------------------------------------------------------------------
* A pair of caps is switched in while its bit is low, so band 0 is the lowest
* frequency. The plates are biased from the bit itself, at 0 V while switched
* in and at vdd while out, which keeps the off switch's junctions reversed.

* bit 0: 88 fF unit
xcb0p  outp  ap0               cap_cmim      w=7.6u  l=7.6u
xcb0n  outn  an0               cap_cmim      w=7.6u  l=7.6u
* 24 um: 28 Ohm on, Q 33 with the unit
xmsw0  ap0   sw0   an0   vss   sg13_lv_nmos  w=24u   l=0.13u  ng=12
* 10 kOhm: plate bias
xrb0p  ap0   b0    vss         rhigh         w=0.5u  l=3.4u
xrb0n  an0   b0    vss         rhigh         w=0.5u  l=3.4u
* minimum inverter: switch gate
xmpb0  sw0   b0    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u
xmnb0  sw0   b0    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u

* bit 1: 2x unit
xcb1p  outp  ap1               cap_cmim      w=10.9u l=10.9u
xcb1n  outn  an1               cap_cmim      w=10.9u l=10.9u
* 2x the bit 0 switch
xmsw1  ap1   sw1   an1   vss   sg13_lv_nmos  w=48u   l=0.13u  ng=24
* 10 kOhm: plate bias
xrb1p  ap1   b1    vss         rhigh         w=0.5u  l=3.4u
xrb1n  an1   b1    vss         rhigh         w=0.5u  l=3.4u
* minimum inverter: switch gate
xmpb1  sw1   b1    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u
xmnb1  sw1   b1    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u

* bit 2: 4x unit
xcb2p  outp  ap2               cap_cmim      w=15.3u l=15.3u
xcb2n  outn  an2               cap_cmim      w=15.3u l=15.3u
* 4x the bit 0 switch
xmsw2  ap2   sw2   an2   vss   sg13_lv_nmos  w=96u   l=0.13u  ng=48
* 10 kOhm: plate bias
xrb2p  ap2   b2    vss         rhigh         w=0.5u  l=3.4u
xrb2n  an2   b2    vss         rhigh         w=0.5u  l=3.4u
* minimum inverter: switch gate
xmpb2  sw2   b2    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u
xmnb2  sw2   b2    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
* tank routes across the core, about 60 um
cw_outp   outp   vss  12f  $ wire
cw_outn   outn   vss  12f  $ wire
* inputs from the loop filter, the logic and the bias block, about 50 um
cw_vtune  vtune  vss  10f  $ wire
cw_b0     b0     vss  10f  $ wire
cw_b1     b1     vss  10f  $ wire
cw_b2     b2     vss  10f  $ wire
cw_en     en     vss  10f  $ wire
cw_ib     ib     vss  10f  $ wire
* local nets
cw_tail   tail   vss  4f   $ wire
cw_ibf    ibf    vss  4f   $ wire
cw_enb    enb    vss  2.5f $ wire
cw_fs     fs     vss  2.5f $ wire
cw_fsb    fsb    vss  2.5f $ wire
cw_fsd    fsd    vss  2.5f $ wire
cw_pd     pd     vss  2f   $ wire
cw_bs     bs     vss  2f   $ wire
cw_rs     rs     vss  2f   $ wire
cw_gp     gp     vss  3f   $ wire
cw_gn     gn     vss  3f   $ wire
cw_vgb    vgb    vss  3f   $ wire
cw_ap0    ap0    vss  2f   $ wire
cw_an0    an0    vss  2f   $ wire
cw_sw0    sw0    vss  2.5f $ wire
cw_ap1    ap1    vss  2f   $ wire
cw_an1    an1    vss  2f   $ wire
cw_sw1    sw1    vss  2.5f $ wire
cw_ap2    ap2    vss  2f   $ wire
cw_an2    an2    vss  2f   $ wire
cw_sw2    sw2    vss  2.5f $ wire

.ends vco
