# ==================================================================================================
# corner_slack.tcl  worst setup and hold slack at each corner
# ==================================================================================================
# The flow's own metrics give the worst over both corners only, so each corner is written apart,
# on the extracted parasitics of the final report.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [format "%-8s %-6s %s" corner check slack_ns]
foreach corner $::env(CORNERS) {
  puts $report [format "%-8s %-6s %.4f" $corner setup [worst_slack -max -corner $corner]]
  puts $report [format "%-8s %-6s %.4f" $corner hold  [worst_slack -min -corner $corner]]
}
close $report
