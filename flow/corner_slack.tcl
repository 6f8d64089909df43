set lines {}
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    lappend lines [format "%s %s %.4f" $corner $check [worst_slack -corner $corner $side]]
  }
}
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [join $lines \n]
close $report
