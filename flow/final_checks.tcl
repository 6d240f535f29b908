# lacoil_seq final timing and antenna checks
# The flow sources this after its final report, with the routed block, both Liberty corners, the
# SDC's derate and the extracted parasitics loaded.

proc append_line { path text } {
  set channel [open $path a]
  puts $channel $text
  close $channel
}

set checks_report $::env(REPORTS_DIR)/6_lacoil_checks.rpt
close [open $checks_report w]

# Report the worst endpoint of each path group
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    append_line $checks_report "corner $corner $check"
    report_checks -path_delay $delay -scenes $corner -format end -digits 4 >> $checks_report
  }
}

# Count the nets that break the antenna rules
append_line $checks_report "antenna_nets [check_antennas]"
