* ==============================================================================
*  plant.sp             ideal DTC, PFD, bang-bang flop and PW_DET
* ==============================================================================
* Every port is a digital node. The delays live here, in the event simulator,
* because d_cosim loses inputs that reach Icarus while it holds a delayed
* event of its own.
.subckt beh_plant mmd d6 d5 d4 d3 d2 d1 d0 ref fb up dn bb clear wide

* ------------------------------------------------------------------------------
*  Constants
* ------------------------------------------------------------------------------
ahigh high plant_high
alow  low  plant_low
.model plant_high d_pullup
.model plant_low  d_pulldown

* ------------------------------------------------------------------------------
*  DTC
* ------------------------------------------------------------------------------
* The code is latched 2 ns after the MMD output falls, when no edge is inside
* the line and the logic has taken its clk_fb edge, so a code change never
* cuts a pulse in the line.
acode_clock mmd code_clock plant_code_delay
acode6 d6 code_clock NULL NULL s6 sn6 plant_latch
acode5 d5 code_clock NULL NULL s5 sn5 plant_latch
acode4 d4 code_clock NULL NULL s4 sn4 plant_latch
acode3 d3 code_clock NULL NULL s3 sn3 plant_latch
acode2 d2 code_clock NULL NULL s2 sn2 plant_latch
acode1 d1 code_clock NULL NULL s1 sn1 plant_latch
acode0 d0 code_clock NULL NULL s0 sn0 plant_latch
.model plant_code_delay d_inverter rise_delay=2n fall_delay=2n
.model plant_latch      d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12

* binary stages of 7.8 ps times 2^k, each bypassed when its bit is low
aline0 mmd   late0 plant_step0
aline1 tap0  late1 plant_step1
aline2 tap1  late2 plant_step2
aline3 tap2  late3 plant_step3
aline4 tap3  late4 plant_step4
aline5 tap4  late5 plant_step5
aline6 tap5  late6 plant_step6
.model plant_step0 d_buffer rise_delay=7.8p   fall_delay=7.8p
.model plant_step1 d_buffer rise_delay=15.6p  fall_delay=15.6p
.model plant_step2 d_buffer rise_delay=31.2p  fall_delay=31.2p
.model plant_step3 d_buffer rise_delay=62.4p  fall_delay=62.4p
.model plant_step4 d_buffer rise_delay=124.8p fall_delay=124.8p
.model plant_step5 d_buffer rise_delay=249.6p fall_delay=249.6p
.model plant_step6 d_buffer rise_delay=499.2p fall_delay=499.2p

atake0 [late0 s0]   take0 plant_and
apass0 [mmd sn0]    pass0 plant_and
atap0  [take0 pass0] tap0 plant_or
atake1 [late1 s1]   take1 plant_and
apass1 [tap0 sn1]   pass1 plant_and
atap1  [take1 pass1] tap1 plant_or
atake2 [late2 s2]   take2 plant_and
apass2 [tap1 sn2]   pass2 plant_and
atap2  [take2 pass2] tap2 plant_or
atake3 [late3 s3]   take3 plant_and
apass3 [tap2 sn3]   pass3 plant_and
atap3  [take3 pass3] tap3 plant_or
atake4 [late4 s4]   take4 plant_and
apass4 [tap3 sn4]   pass4 plant_and
atap4  [take4 pass4] tap4 plant_or
atake5 [late5 s5]   take5 plant_and
apass5 [tap4 sn5]   pass5 plant_and
atap5  [take5 pass5] tap5 plant_or
atake6 [late6 s6]   take6 plant_and
apass6 [tap5 sn6]   pass6 plant_and
atap6  [take6 pass6] tap6 plant_or
.model plant_and d_and rise_delay=1p fall_delay=1p
.model plant_or  d_or  rise_delay=1p fall_delay=1p

* insertion of 150 ps less the 14 ps of the stages' gates
ainsert tap6 fb plant_insertion
.model plant_insertion d_buffer rise_delay=136p fall_delay=136p

* ------------------------------------------------------------------------------
*  Tri-state PFD
* ------------------------------------------------------------------------------
aup   high ref NULL reset_pfd up upn plant_latch
adn   high fb  NULL reset_pfd dn dnn plant_latch
aboth [up dn] reset_pfd plant_pfd_reset
.model plant_pfd_reset d_and rise_delay=300p fall_delay=300p

* ------------------------------------------------------------------------------
*  Bang-bang flop
* ------------------------------------------------------------------------------
* bb = 1 when the reference edge came first
abb ref fb NULL NULL bb bbn plant_latch

* ------------------------------------------------------------------------------
*  Pulse-width flag
* ------------------------------------------------------------------------------
* A pump pulse longer than 0.5 ns sets wide, which holds until clear. Setting
* is blocked while clear is high, because the flop's output would be unknown
* with both asserted.
aup_late up up_late plant_window
adn_late dn dn_late plant_window
.model plant_window d_buffer rise_delay=500p fall_delay=500p
aup_wide [up up_late] up_wide plant_and
adn_wide [dn dn_late] dn_wide plant_and
aany     [up_wide dn_wide] any_wide plant_or
aset     [any_wide ~clear] set_wide plant_and
aflag low low set_wide clear wide widen plant_latch

.ends beh_plant
