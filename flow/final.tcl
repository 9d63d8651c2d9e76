# ============================================================================
# final.tcl  Per-corner slack and power-pin netlist after routing
# ============================================================================
# The slack report ends on a closing line of its own, so that a cut file
# can be told from a whole one.

set report_path $::env(REPORTS_DIR)/haudo_ctrl_slack.rpt
set handle [open $report_path w]
puts $handle "haudo_ctrl worst slack after detailed routing, extracted parasitics"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
  set hold  [expr {[sta::worst_slack_scene $scene min] * 1e9}]
  puts $handle [format "corner %-6s setup_ns %10.4f  hold_ns %10.4f" $corner $setup $hold]
  report_checks -path_delay min_max -scenes $corner -fields {slew cap} \
    -format full_clock_expanded > $::env(REPORTS_DIR)/haudo_ctrl_paths_$corner.rpt
}
puts $handle "end of slack report"
close $handle

# ---------------------------------------------------------------- power-pin netlist
write_verilog -include_pwr_gnd -remove_cells [find_physical_only_masters] \
  $::env(RESULTS_DIR)/6_final_power.v
