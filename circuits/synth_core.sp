* ==============================================================================
*  synth_core.sp        analog top of the quadrature synthesizer
* ==============================================================================
* Level above the leaf cells: benches include it, signoff supplies the leaves.
* Logic ports come from the feedback-domain logic and the sequencer.

.subckt synth_core ref_in clk_i clk_q clk_ib clk_qb vtune
+ clk_ref clk_fb bb
+ mod15 mod17 d0 d1 d2 d3 d4 d5 d6 t0 t1 t2 t3 t4 t5 t6
+ en_bias en_vco b0 b1 b2 gate_en freeze preset pw_clear
+ amp_ok vt_low vt_high wide
+ vdd vss

* ------------------------------------------------------------------------------
*  Bias and reference
* ------------------------------------------------------------------------------
xbias   en_bias ib_vco ib_div ib_gate_i ib_gate_q ib_cp ib_amp ib_win ib_spare vdd vss bias
xrefrx  ref_in clk_ref vdd vss ref_rx
* spare mirror output parked on a diode load
xspare  ib_spare ib_spare vss vss sg13_lv_nmos w=2u l=1u

* ------------------------------------------------------------------------------
*  Oscillator and first divider
* ------------------------------------------------------------------------------
xvco    tank_p tank_n vtune b0 b1 b2 en_vco ib_vco vdd vss vco
xcoil   tank_p tank_n vss vco_coil
xamp    tank_p tank_n amp_ok ib_amp vdd vss amp_det
xdiv    tank_p tank_n div_ip div_in div_qp div_qn ib_div vdd vss cml_div2

* ------------------------------------------------------------------------------
*  Output lanes
* ------------------------------------------------------------------------------
xgate_i div_ip div_in gate_ip gate_in gate_en ib_gate_i vdd vss out_gate
xgate_q div_qp div_qn gate_qp gate_qn gate_en ib_gate_q vdd vss out_gate
xc2c_i  gate_ip gate_in lane_i  vdd vss c2c
xc2c_ib gate_in gate_ip lane_ib vdd vss c2c
xc2c_q  gate_qp gate_qn lane_q  vdd vss c2c
xc2c_qb gate_qn gate_qp lane_qb vdd vss c2c
xdrv_i  lane_i  clk_i  vdd vss drv
xdrv_ib lane_ib clk_ib vdd vss drv
xdrv_q  lane_q  clk_q  vdd vss drv
xdrv_qb lane_qb clk_qb vdd vss drv

* ------------------------------------------------------------------------------
*  Feedback divider and DTC
* ------------------------------------------------------------------------------
xc2c_fb div_ip div_in mmd_clk vdd vss c2c
* dummy on Q balances the divider's I and Q loads
xc2c_dm div_qp div_qn dummy_clk vdd vss c2c
xdm_ld  dummy_clk dummy_ld vdd vss sg13g2_inv_2
xmmd    mmd_clk mod15 mod17 mmd_out vdd vss mmd
xdtc    mmd_out clk_fb d0 d1 d2 d3 d4 d5 d6 vdd vss dtc

* ------------------------------------------------------------------------------
*  Phase detector, pump and filter
* ------------------------------------------------------------------------------
xpfd    clk_ref clk_fb up upb dn dnb vdd vss pfd
xpwdet  up dn pw_clear wide vdd vss pw_det
xcp     up upb dn dnb vtune freeze preset ib_cp vdd vss cp
xlf     vtune vss lf
xvtwin  vtune vt_low vt_high ib_win vdd vss vt_win

* ------------------------------------------------------------------------------
*  Bang-bang detector
* ------------------------------------------------------------------------------
* The trim delays the flop's clock (clk_fb) and a matched line at code 0
* delays its data (clk_ref), so the decision point can be moved either way
* of the flop's own setup offset.
xtrim_fb  clk_fb  bb_clk t0 t1 t2 t3 t4 t5 t6 vdd vss bb_trim
xtrim_ref clk_ref bb_data vss vss vss vss vss vss vss vdd vss bb_trim
xbbflop   bb bb_n bb_clk bb_data vdd vdd vss sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
*  Wire loads between blocks
* ------------------------------------------------------------------------------
* 0.2 fF/um of estimated route. The divider-output routes and the detector's
* tank route are carried inside their receiving cells, so they are not repeated
* here. The divider is drawn and extracted, so its tank route can no longer live
* in its netlist and is carried here.
* clk_fb 100 um (DTC to PFD, trim and logic), clk_ref 100 um, vtune 150 um,
* tank to divider 50 um
cw_clk_fb  clk_fb  vss 20f
cw_clk_ref clk_ref vss 20f
cw_vtune   vtune   vss 30f
cw_mmd_clk mmd_clk vss 8f
cw_mmd_out mmd_out vss 8f
cw_div_p   tank_p  vss 10f
cw_div_n   tank_n  vss 10f
.ends synth_core
