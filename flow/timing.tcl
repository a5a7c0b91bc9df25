# Final timing at each corner, and the constraints as the timer holds them
set timing_report $::env(REPORTS_DIR)/6_colmox_timing.rpt

proc timing_line { path line } {
  set stream [open $path a]
  puts $stream $line
  close $stream
}

close [open $timing_report w]
timing_line $timing_report "units"
timing_line $timing_report "time [sta::unit_scale_suffix time]"
foreach corner $::env(CORNERS) {
  timing_line $timing_report "setup $corner"
  report_checks -path_delay max -corner $corner -format slack_only -digits 4 >> $timing_report
  timing_line $timing_report "hold $corner"
  report_checks -path_delay min -corner $corner -format slack_only -digits 4 >> $timing_report
}
timing_line $timing_report "clocks"
report_clock_properties >> $timing_report

# The timer has no query for derates, so its own SDC writer shows them
write_sdc $::env(REPORTS_DIR)/6_colmox_timing.sdc
