# The final report gives one worst slack over both corners, so each corner is written apart.
set stream [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $stream "Corner: $corner"
    foreach min_max {max min} {
        puts $stream "worst slack $min_max [format %.4f [sta::worst_slack -corner $corner -$min_max]]"
    }
}
close $stream
