# worst slack of each corner, with the routed parasitics already read
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "setup %s %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "hold %s %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report
