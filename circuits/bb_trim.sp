* ==============================================================================
*  bb_trim.sp           7-bit trim delay ahead of the bang-bang flop
* ==============================================================================
.subckt bb_trim in out t0 t1 t2 t3 t4 t5 t6 vdd vss

* ------------------------------------------------------------------------------
*  Input buffer
* ------------------------------------------------------------------------------
* 0.5/1 um keeps the load on the driving stage small
xin1n inb   in vss vss sg13_lv_nmos w=0.5u l=0.13u
xin1p inb   in vdd vdd sg13_lv_pmos w=1u   l=0.13u
* 0.8/1.6 um as every edge inverter, so stage 1 sees the same edge as the rest
xin2n edge1 inb vss vss sg13_lv_nmos w=0.8u l=0.13u
xin2p edge1 inb vdd vdd sg13_lv_pmos w=1.6u l=0.13u

cw_inb   inb   vss 2.5f  $ wire
cw_edge1 edge1 vss 2.5f  $ wire
cw_t0    t0    vss 2f    $ wire
cw_t1    t1    vss 2f    $ wire
cw_t2    t2    vss 2f    $ wire
cw_t3    t3    vss 2f    $ wire
cw_t4    t4    vss 3f    $ wire
cw_t5    t5    vss 6f    $ wire
cw_t6    t6    vss 12f    $ wire

* ------------------------------------------------------------------------------
*  Stage 1: t0, t1, t2, t3, t4, t5
* ------------------------------------------------------------------------------
* driver: 3.6/7.2 um holds the largest step under 2 ps at slow
xdrv1n load1 edge1 vss vss sg13_lv_nmos w=3.6u l=0.13u
xdrv1p load1 edge1 vdd vdd sg13_lv_pmos w=7.2u l=0.13u
* unit: smallest MIM the kit allows (1.15 x 1.15 um, 2.17 fF) on a 0.15 um switch,
* the narrowest, which puts the least charge on the floating plate when it opens

* 16 units always on, to centre the stage's working range
xcap1_on    load1 bot1_on cap_cmim w=1.15u l=1.15u m=16
xsw1_on     bot1_on vdd vss vss sg13_lv_nmos w=0.15u l=0.13u m=16
cw_bot1_on   bot1_on vss 3.2f  $ wire
* t0: 1 unit
xcap1_t0    load1 bot1_t0 cap_cmim w=1.15u l=1.15u m=1
xsw1_t0     bot1_t0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
cw_bot1_t0   bot1_t0 vss 0.2f  $ wire
* t1: 2 units
xcap1_t1    load1 bot1_t1 cap_cmim w=1.15u l=1.15u m=2
xsw1_t1     bot1_t1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u m=2
cw_bot1_t1   bot1_t1 vss 0.4f  $ wire
* t2: 4 units
xcap1_t2    load1 bot1_t2 cap_cmim w=1.15u l=1.15u m=4
xsw1_t2     bot1_t2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u m=4
cw_bot1_t2   bot1_t2 vss 0.8f  $ wire
* t3: 8 units
xcap1_t3    load1 bot1_t3 cap_cmim w=1.15u l=1.15u m=8
xsw1_t3     bot1_t3 t3 vss vss sg13_lv_nmos w=0.15u l=0.13u m=8
cw_bot1_t3   bot1_t3 vss 1.6f  $ wire
* t4: 16 units
xcap1_t4    load1 bot1_t4 cap_cmim w=1.15u l=1.15u m=16
xsw1_t4     bot1_t4 t4 vss vss sg13_lv_nmos w=0.15u l=0.13u m=16
cw_bot1_t4   bot1_t4 vss 3.2f  $ wire
* t5: 32 units
xcap1_t5    load1 bot1_t5 cap_cmim w=1.15u l=1.15u m=32
xsw1_t5     bot1_t5 t5 vss vss sg13_lv_nmos w=0.15u l=0.13u m=32
cw_bot1_t5   bot1_t5 vss 6.4f  $ wire
* 1 unit always off, to fill the stage to 80 units
xcap1_off   load1 bot1_off cap_cmim w=1.15u l=1.15u m=1
xsw1_off    bot1_off vss vss vss sg13_lv_nmos w=0.15u l=0.13u m=1
cw_bot1_off  bot1_off vss 0.2f  $ wire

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
*  Stage 2: t6
* ------------------------------------------------------------------------------
* driver: 3.6/7.2 um holds the largest step under 2 ps at slow
xdrv2n load2 edge2 vss vss sg13_lv_nmos w=3.6u l=0.13u
xdrv2p load2 edge2 vdd vdd sg13_lv_pmos w=7.2u l=0.13u

* 16 units always on, to centre the stage's working range
xcap2_on    load2 bot2_on cap_cmim w=1.15u l=1.15u m=16
xsw2_on     bot2_on vdd vss vss sg13_lv_nmos w=0.15u l=0.13u m=16
cw_bot2_on   bot2_on vss 3.2f  $ wire
* t6: 64 units
xcap2_t6    load2 bot2_t6 cap_cmim w=1.15u l=1.15u m=64
xsw2_t6     bot2_t6 t6 vss vss sg13_lv_nmos w=0.15u l=0.13u m=64
cw_bot2_t6   bot2_t6 vss 12.8f  $ wire

* sense: 1.5/3 um, strong against its load so that its delay stays linear in the ramp
xsense2n sense2 load2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xsense2p sense2 load2 vdd vdd sg13_lv_pmos w=3u l=0.13u
cw_load2  load2  vss 6f    $ wire
cw_sense2 sense2 vss 2.5f  $ wire

* ------------------------------------------------------------------------------
*  Output
* ------------------------------------------------------------------------------
* 0.5/1 um as a sharp inverter, so the last stage is loaded like the others
xout1n outb sense2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xout1p outb sense2 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw_outb outb vss 2.5f  $ wire
* 0.8/1.6 um into one flop pin and 5 fF
xout2n out outb vss vss sg13_lv_nmos w=0.8u l=0.13u
xout2p out outb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
.ends bb_trim
