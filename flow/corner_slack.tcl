# Worst slack at each corner on the routed, extracted design

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report "corner $corner"
    puts $report [format "setup_slack_ns %.4f" [sta::worst_slack -corner $corner -max]]
    puts $report [format "hold_slack_ns %.4f" [sta::worst_slack -corner $corner -min]]
}
close $report

foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay max -format full_clock_expanded \
        > $::env(REPORTS_DIR)/6_setup_$corner.rpt
    report_checks -corner $corner -path_delay min -format full_clock_expanded \
        > $::env(REPORTS_DIR)/6_hold_$corner.rpt
}
