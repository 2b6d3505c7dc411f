# worst slack at each corner of the final report
set report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
    puts $report [format "corner %s setup_ns %.4f hold_ns %.4f" $corner \
        [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}
close $report
