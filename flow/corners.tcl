# ------------------------------------------------------------------
# corners.tcl: worst slack at each corner of the routed logic
# ------------------------------------------------------------------
# The stock report gives the worst over both corners; the rows need each.
set summary $::env(REPORTS_DIR)/6_corners.rpt
set paths   $::env(REPORTS_DIR)/6_corners_paths.rpt
close [open $summary w]
close [open $paths w]

proc heading { file text } {
  set channel [open $file a]
  puts $channel $text
  close $channel
}

foreach corner $::env(CORNERS) {
  heading $summary "corner $corner"
  heading $summary "setup"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 4 >> $summary
  heading $summary "hold"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 4 >> $summary
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded \
    -fields {slew cap input} -digits 4 >> $paths
}
