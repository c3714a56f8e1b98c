# Worst slack at each corner
# Run after the flow's final report, on the same extracted parasitics.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "$corner setup [sta::time_sta_ui [sta::worst_slack_scene $scene max]]"
  puts $report "$corner hold [sta::time_sta_ui [sta::worst_slack_scene $scene min]]"
}
close $report
