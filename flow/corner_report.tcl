# Slack of each corner

set report_file [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $report_file w]

proc report_heading {report_file text} {
    set channel [open $report_file a]
    puts $channel "== $text"
    close $channel
}

# Write setup, hold and every setup endpoint of each corner
foreach corner $::env(CORNERS) {
    report_heading $report_file "corner $corner setup"
    report_checks -path_delay max -corner $corner -format slack_only -digits 4 >> $report_file
    report_heading $report_file "corner $corner hold"
    report_checks -path_delay min -corner $corner -format slack_only -digits 4 >> $report_file
    report_heading $report_file "corner $corner endpoints"
    report_checks -path_delay max -corner $corner -format end \
        -group_path_count 1000 -endpoint_path_count 1 -digits 4 >> $report_file
}
report_heading $report_file "end"
