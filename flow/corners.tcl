set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set channel [open $report w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $channel "corner $corner"
  puts $channel [format "setup_slack_ns %.4f" [sta::time_sta_ui [sta::worst_slack_scene $scene max]]]
  puts $channel [format "hold_slack_ns %.4f" [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]
}
close $channel
