# Worst slack at each corner on the extracted final layout
if {![file exists $::env(RESULTS_DIR)/6_final.spef]} {
  error "no extracted parasitics of the final layout"
}

# Every path checked
set unchecked $::env(REPORTS_DIR)/6_check_setup.rpt
check_setup -verbose > $unchecked
if {[file size $unchecked] > 0} {
  error "the constraints leave paths unchecked, see $unchecked"
}

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    puts $report "$check $corner [sta::worst_slack -corner $corner -$side]"
  }
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_corner_paths_$corner.rpt
}
