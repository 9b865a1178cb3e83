* ==============================================================================
*  dtc.sp               7-bit switched-MIM delay line for the DTC
* ==============================================================================
.subckt dtc in out d0 d1 d2 d3 d4 d5 d6 vdd vss

* ------------------------------------------------------------------------------
*  Input buffer
* ------------------------------------------------------------------------------
* stretcher: the rising edge passes through the 1 and 2 um devices in 0.1 ns, the falling
* edge through the 0.15/1 um ones in 2.7 ns (tt), so the loaded nodes stay low after the
* output edge for long enough to take a new code
xstretch1n stretch1 in vss vss sg13_lv_nmos w=1u    l=0.13u
xstretch1p stretch1 in vdd vdd sg13_lv_pmos w=0.15u l=1u
xstretch2n stretch2 stretch1 vss vss sg13_lv_nmos w=0.15u l=1u
xstretch2p stretch2 stretch1 vdd vdd sg13_lv_pmos w=2u    l=0.13u
xstretch3n stretch3 stretch2 vss vss sg13_lv_nmos w=1u    l=0.13u
xstretch3p stretch3 stretch2 vdd vdd sg13_lv_pmos w=0.15u l=1u
xstretch4n stretch4 stretch3 vss vss sg13_lv_nmos w=0.15u l=1u
xstretch4p stretch4 stretch3 vdd vdd sg13_lv_pmos w=2u    l=0.13u

* 0.5/1 um keeps the load on the driving stage small
xin1n inb   stretch4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xin1p inb   stretch4 vdd vdd sg13_lv_pmos w=1u   l=0.13u
* 0.8/1.6 um as every edge inverter, so stage 1 sees the same edge as the rest
xin2n edge1 inb vss vss sg13_lv_nmos w=0.8u l=0.13u
xin2p edge1 inb vdd vdd sg13_lv_pmos w=1.6u l=0.13u

cw_in    in    vss 5f    $ wire
cw_inb   inb   vss 2.5f  $ wire
cw_edge1 edge1 vss 2.5f  $ wire
cw_d0    d0    vss 2f    $ wire
cw_d1    d1    vss 2f    $ wire
cw_d2    d2    vss 2f    $ wire
cw_d3    d3    vss 2f    $ wire
cw_d4    d4    vss 2f    $ wire
cw_d5    d5    vss 6f    $ wire
cw_d6    d6    vss 12f    $ wire

* ------------------------------------------------------------------------------
*  Stage 1: d0, d1, d2, d3
* ------------------------------------------------------------------------------
* driver: 0.45/0.9 um gives 8 ps per unit at tt and 600 ps over the range at fast
xdrv1n load1 edge1 vss vss sg13_lv_nmos w=0.45u l=0.13u
xdrv1p load1 edge1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u
* unit: smallest MIM the kit allows (1.15 x 1.15 um, 2.17 fF) on a 0.15 um switch,
* the narrowest, which puts the least charge on the floating plate when it opens

* 6 units always on, to centre the stage's working range
xcap1_on    load1 bot1_on cap_cmim w=1.15u l=1.15u m=6
xsw1_on     bot1_on vdd vss vss sg13_lv_nmos w=0.15u l=0.13u m=6
cw_bot1_on   bot1_on vss 1.2f  $ wire
* d0: 1 unit
xcap1_d0    load1 bot1_d0 cap_cmim w=1.15u l=1.15u m=1
xsw1_d0     bot1_d0 d0 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
cw_bot1_d0   bot1_d0 vss 0.2f  $ wire
* d1: 2 units
xcap1_d1    load1 bot1_d1 cap_cmim w=1.15u l=1.15u m=2
xsw1_d1     bot1_d1 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u m=2
cw_bot1_d1   bot1_d1 vss 0.4f  $ wire
* d2: 4 units
xcap1_d2    load1 bot1_d2 cap_cmim w=1.15u l=1.15u m=4
xsw1_d2     bot1_d2 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u m=4
cw_bot1_d2   bot1_d2 vss 0.8f  $ wire
* d3: 8 units
xcap1_d3    load1 bot1_d3 cap_cmim w=1.15u l=1.15u m=8
xsw1_d3     bot1_d3 d3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=8
cw_bot1_d3   bot1_d3 vss 1.6f  $ wire
* 11 units always off, to fill the stage to 32 units
xcap1_off   load1 bot1_off cap_cmim w=1.15u l=1.15u m=11
xsw1_off    bot1_off vss vss vss sg13_lv_nmos w=0.15u l=0.13u m=11
cw_bot1_off  bot1_off vss 2.2f  $ wire

* sense: 1.5/3 um, strong against its load so that its delay stays linear in the ramp
xsense1n sense1 load1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xsense1p sense1 load1 vdd vdd sg13_lv_pmos w=3u l=0.13u
cw_load1  load1  vss 6f    $ wire
cw_sense1 sense1 vss 2.5f  $ wire
* sharp and edge: 0.5/1 and 0.8/1.6 um give the next driver an edge free of this code
xsharp1n sharp1 sense1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsharp1p sharp1 sense1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xedge2n edge2 sharp1 vss vss sg13_lv_nmos w=0.8u l=0.13u
xedge2p edge2 sharp1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
cw_sharp1 sharp1 vss 2.5f  $ wire
cw_edge2 edge2 vss 2.5f  $ wire

* ------------------------------------------------------------------------------
*  Stage 2: d4
* ------------------------------------------------------------------------------
* driver: 0.45/0.9 um gives 8 ps per unit at tt and 600 ps over the range at fast
xdrv2n load2 edge2 vss vss sg13_lv_nmos w=0.45u l=0.13u
xdrv2p load2 edge2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u

* 6 units always on, to centre the stage's working range
xcap2_on    load2 bot2_on cap_cmim w=1.15u l=1.15u m=6
xsw2_on     bot2_on vdd vss vss sg13_lv_nmos w=0.15u l=0.13u m=6
cw_bot2_on   bot2_on vss 1.2f  $ wire
* d4: 16 units
xcap2_d4    load2 bot2_d4 cap_cmim w=1.15u l=1.15u m=16
xsw2_d4     bot2_d4 d4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=16
cw_bot2_d4   bot2_d4 vss 3.2f  $ wire
* 10 units always off, to fill the stage to 32 units
xcap2_off   load2 bot2_off cap_cmim w=1.15u l=1.15u m=10
xsw2_off    bot2_off vss vss vss sg13_lv_nmos w=0.15u l=0.13u m=10
cw_bot2_off  bot2_off vss 2.0f  $ wire

* sense: 1.5/3 um, strong against its load so that its delay stays linear in the ramp
xsense2n sense2 load2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xsense2p sense2 load2 vdd vdd sg13_lv_pmos w=3u l=0.13u
cw_load2  load2  vss 6f    $ wire
cw_sense2 sense2 vss 2.5f  $ wire
* sharp and edge: 0.5/1 and 0.8/1.6 um give the next driver an edge free of this code
xsharp2n sharp2 sense2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsharp2p sharp2 sense2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xedge3n edge3 sharp2 vss vss sg13_lv_nmos w=0.8u l=0.13u
xedge3p edge3 sharp2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
cw_sharp2 sharp2 vss 2.5f  $ wire
cw_edge3 edge3 vss 2.5f  $ wire

* ------------------------------------------------------------------------------
*  Stage 3: d5
* ------------------------------------------------------------------------------
* driver: 0.45/0.9 um gives 8 ps per unit at tt and 600 ps over the range at fast
xdrv3n load3 edge3 vss vss sg13_lv_nmos w=0.45u l=0.13u
xdrv3p load3 edge3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u

* d5: 32 units
xcap3_d5    load3 bot3_d5 cap_cmim w=1.15u l=1.15u m=32
xsw3_d5     bot3_d5 d5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=32
cw_bot3_d5   bot3_d5 vss 6.4f  $ wire

* sense: 1.5/3 um, strong against its load so that its delay stays linear in the ramp
xsense3n sense3 load3 vss vss sg13_lv_nmos w=1.5u l=0.13u
xsense3p sense3 load3 vdd vdd sg13_lv_pmos w=3u l=0.13u
cw_load3  load3  vss 6f    $ wire
cw_sense3 sense3 vss 2.5f  $ wire
* sharp and edge: 0.5/1 and 0.8/1.6 um give the next driver an edge free of this code
xsharp3n sharp3 sense3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsharp3p sharp3 sense3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xedge4n edge4 sharp3 vss vss sg13_lv_nmos w=0.8u l=0.13u
xedge4p edge4 sharp3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
cw_sharp3 sharp3 vss 2.5f  $ wire
cw_edge4 edge4 vss 2.5f  $ wire

* ------------------------------------------------------------------------------
*  Stage 4: d6
* ------------------------------------------------------------------------------
* driver: 0.45/0.9 um gives 8 ps per unit at tt and 600 ps over the range at fast
xdrv4n load4 edge4 vss vss sg13_lv_nmos w=0.45u l=0.13u
xdrv4p load4 edge4 vdd vdd sg13_lv_pmos w=0.9u l=0.13u

* d6: 32 units
xcap4_d6    load4 bot4_d6 cap_cmim w=1.15u l=1.15u m=32
xsw4_d6     bot4_d6 d6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=32
cw_bot4_d6   bot4_d6 vss 6.4f  $ wire

* sense: 1.5/3 um, strong against its load so that its delay stays linear in the ramp
xsense4n sense4 load4 vss vss sg13_lv_nmos w=1.5u l=0.13u
xsense4p sense4 load4 vdd vdd sg13_lv_pmos w=3u l=0.13u
cw_load4  load4  vss 6f    $ wire
cw_sense4 sense4 vss 2.5f  $ wire
* sharp and edge: 0.5/1 and 0.8/1.6 um give the next driver an edge free of this code
xsharp4n sharp4 sense4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsharp4p sharp4 sense4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xedge5n edge5 sharp4 vss vss sg13_lv_nmos w=0.8u l=0.13u
xedge5p edge5 sharp4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
cw_sharp4 sharp4 vss 2.5f  $ wire
cw_edge5 edge5 vss 2.5f  $ wire

* ------------------------------------------------------------------------------
*  Stage 5: d6
* ------------------------------------------------------------------------------
* driver: 0.45/0.9 um gives 8 ps per unit at tt and 600 ps over the range at fast
xdrv5n load5 edge5 vss vss sg13_lv_nmos w=0.45u l=0.13u
xdrv5p load5 edge5 vdd vdd sg13_lv_pmos w=0.9u l=0.13u

* d6: 32 units
xcap5_d6    load5 bot5_d6 cap_cmim w=1.15u l=1.15u m=32
xsw5_d6     bot5_d6 d6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=32
cw_bot5_d6   bot5_d6 vss 6.4f  $ wire

* sense: 1.5/3 um, strong against its load so that its delay stays linear in the ramp
xsense5n sense5 load5 vss vss sg13_lv_nmos w=1.5u l=0.13u
xsense5p sense5 load5 vdd vdd sg13_lv_pmos w=3u l=0.13u
cw_load5  load5  vss 6f    $ wire
cw_sense5 sense5 vss 2.5f  $ wire

* ------------------------------------------------------------------------------
*  Output
* ------------------------------------------------------------------------------
* 0.5/1 um as a sharp inverter, so the last stage is loaded like the others
xout1n outb sense5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xout1p outb sense5 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw_outb outb vss 2.5f  $ wire
* 1.5/3 um for a 43 ps rise (20 to 80 %) into the flop clock, the trim input and 10 fF
xout2n out outb vss vss sg13_lv_nmos w=1.5u l=0.13u
xout2p out outb vdd vdd sg13_lv_pmos w=3u l=0.13u
.ends dtc
