# Worst slack at each corner after the final extraction, read by tools/lockdet.py
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup -max hold -min} {
    puts $report "${check}_slack_${corner}_ns = [format %.4f [sta::worst_slack $delay -scene $corner]]"
  }
}
close $report
