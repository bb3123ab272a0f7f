# worst setup and hold slack at each corner, on the extracted parasitics of the final step
set out [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $out "time unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $out "Corner: $corner"
  foreach {check min_max} {setup max hold min} {
    puts $out "worst $check slack [sta::format_time [sta::worst_slack_scene $scene $min_max] 2]"
  }
}
close $out
