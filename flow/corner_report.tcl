# ---------------------------------------------------------------------------
# corner_report.tcl    worst setup and hold slack of each corner
# ---------------------------------------------------------------------------

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_file w]
puts $report [format "%-8s %-8s %10s" corner check slack_ns]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -corner $corner \
                 -sort_by_slack -group_path_count 1]
    if {[llength $paths] == 0} {
      close $report
      file delete $report_file
      error "no $check path at the $corner corner"
    }
    set slack [get_property [lindex $paths 0] slack]
    puts $report [format "%-8s %-8s %10.4f" $corner $check $slack]
  }
}

close $report
