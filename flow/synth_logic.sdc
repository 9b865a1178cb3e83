# ==============================================================================
#  synth_logic.sdc      constraints of the logic in both clock domains
# ==============================================================================

# ------------------------------------------------------------------------------
#  Clocks
# ------------------------------------------------------------------------------
# clk_fb at its shortest period: 15 divider-input periods at 2.05 GHz (7.3 ns)
# less the DTC's full span at the slow corner (1.7 ns), because a code falling
# from 127 to 0 pulls one edge in by that much.
create_clock -name clk_fb  -period 5.6 [get_ports clk_fb]
create_clock -name clk_ref -period 8.0 [get_ports clk_ref]

# Every crossing passes a synchroniser, or a bus held still while its load
# strobe crosses, so the domains are not timed against each other.
set_clock_groups -asynchronous -group {clk_ref} -group {clk_fb}

# ------------------------------------------------------------------------------
#  Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ------------------------------------------------------------------------------
#  Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------
# The register port is written by a host on clk_ref, which takes up to a
# quarter of the period to launch it.
set register_inputs [get_ports {reg_write reg_address[*] reg_wdata[*]}]
set_input_delay -clock clk_ref -max 2.0 $register_inputs
set_input_delay -clock clk_ref -min 0.0 $register_inputs

# The analog flags and the reset have no clock. Each enters through a
# synchroniser, so the 1 ns only bounds the route to it and the paths through
# the gate, freeze and lock terms.
set async_inputs [get_ports {rst_n bb amp_ok vt_low vt_high wide}]
set_input_delay -clock clk_ref -max 1.0 $async_inputs
set_input_delay -clock clk_ref -min 0.0 $async_inputs

# ------------------------------------------------------------------------------
#  Outputs
# ------------------------------------------------------------------------------
# The MMD takes its modulus about two input periods before its cycle ends and
# the DTC must hold its code before its next input edge, so both need their
# inputs 1 ns ahead of the next clk_fb edge.
set fb_outputs [get_ports {mod15 mod17 dtc_code[*] trim_code[*]}]
set_output_delay -clock clk_fb -max 1.0 $fb_outputs
set_output_delay -clock clk_fb -min 0.0 $fb_outputs

# The analog controls, the flags and the register read-back are taken by
# clk_ref logic or settle over many reference cycles, so a quarter of the
# reference period is kept for their routes.
set ref_outputs [get_ports {reg_rdata[*] lock ref_lost monitor_count[*] en_bias en_vco band[*]
                             gate_en freeze preset pw_clear align}]
set_output_delay -clock clk_ref -max 2.0 $ref_outputs
set_output_delay -clock clk_ref -min 0.0 $ref_outputs
