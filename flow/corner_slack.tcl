# WORST SLACK BY CORNER
# The flow's own metrics give only the worst over all corners, so each corner's
# setup and hold tables are written as well, in the same OpenROAD run with the same parasitics.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report a]
    puts $channel "\nCorner: $corner\nPath delay: $delay"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
