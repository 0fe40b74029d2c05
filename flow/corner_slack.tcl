# WORST SLACK BY CORNER
# The flow's own reports give the worst over both corners, so each corner is written here too.
set channel [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
  puts $channel [format "setup_slack_%s_ns %s" $corner [worst_slack -corner $corner -max]]
  puts $channel [format "hold_slack_%s_ns %s" $corner [worst_slack -corner $corner -min]]
}
close $channel
