# worst setup and hold slack at each corner, to four decimals, since report_checks rounds to 10 ps
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "corner setup_ns hold_ns"
foreach corner $::env(CORNERS) {
  set slacks {}
  foreach side {max min} {
    set path [lindex [find_timing_paths -path_delay $side -corner $corner -sort_by_slack] 0]
    lappend slacks [expr {$path eq "" ? "none" : [sta::format_time [$path slack] 4]}]
  }
  puts $report "$corner [join $slacks { }]"
}
close $report
