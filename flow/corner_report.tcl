# worst setup and hold slack for each corner, on the extracted parasitics of the final step
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
set out [open $filename w]
puts $out "time unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
close $out

foreach corner $::env(CORNERS) {
  set out [open $filename a]
  puts $out "Corner: $corner"
  close $out
  report_worst_slack -max -corner $corner -digits 2 >> $filename
  report_worst_slack -min -corner $corner -digits 2 >> $filename
}
