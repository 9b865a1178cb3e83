# ==============================================================================
#  corner_report.tcl    slack and power of the routed logic by corner
# ==============================================================================
# Runs after the final report, on the routed design with its extracted
# parasitics, and writes reports/6_corners.rpt.
set report_file $::env(REPORTS_DIR)/6_corners.rpt
set report [open $report_file w]

# Slack by corner
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [worst_slack -corner $corner $min_max]
    puts $report [format "%s_slack_ns %s %.4f" $check $corner $slack]
  }
}
close $report

# Power with both clocks at 125 MHz
# clk_fb runs at the reference rate in lock, so its 5.6 ns bound would
# overstate the power.
create_clock -name clk_fb -period 8.0 [get_ports clk_fb]
set_clock_groups -asynchronous -group {clk_ref} -group {clk_fb}
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  report_power -corner $corner > $::env(REPORTS_DIR)/6_power_125mhz_$corner.rpt
}
