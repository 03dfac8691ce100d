# Worst setup and hold slack of each corner, on the final design with its extracted parasitics
set report [open $::env(REPORTS_DIR)/register_slack.rpt w]
puts $report "# test_mode_register, worst slack in ns after routing, written by logic/flow/corner_slack.tcl"
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts $report [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}
close $report

# Worst endpoint of each path group, for the notes
set paths $::env(REPORTS_DIR)/register_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set heading [open $paths a]
    puts $heading "\n== corner $corner, path_delay $delay"
    close $heading
    report_checks -path_delay $delay -corner $corner -format end >> $paths
  }
}
