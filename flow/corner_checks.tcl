# Worst paths at each corner

# Report setup and hold at every corner on its own, since the stock report
# gives only the worst path over all corners.
set report $::env(REPORTS_DIR)/6_corner_checks.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    puts "Writing the worst $delay paths at the $corner corner to $report"
    set channel [open $report a]
    puts $channel "corner $corner report_checks -path_delay $delay"
    close $channel
    report_checks -corner $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $report
  }
}
