# Worst setup and hold slack at each Liberty corner, with the final extraction loaded
set channel [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check limit} {setup -max hold -min} {
    puts $channel [format "%s %s %.4f" $corner $check [sta::worst_slack -corner $corner $limit]]
  }
}
close $channel

# worst paths, for the reader
foreach corner $::env(CORNERS) {
  foreach limit {max min} {
    report_checks -corner $corner -path_delay $limit -format full_clock_expanded \
      > $::env(REPORTS_DIR)/6_corner_${corner}_${limit}.rpt
  }
}
