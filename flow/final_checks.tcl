# Per-corner worst paths and unrouted nets, after the final report (POST_FINAL_REPORT_TCL)
set checks_file $::env(REPORTS_DIR)/6_final_checks.rpt
close [open $checks_file w]

proc checks_header { file title } {
  set channel [open $file a]
  puts $channel "\n=========================================================================="
  puts $channel "finish $title"
  puts $channel "--------------------------------------------------------------------------"
  close $channel
}

# worst endpoint of every path group, one corner at a time
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    checks_header $checks_file "report_checks -path_delay $delay -scenes $corner"
    report_checks -path_delay $delay -scenes $corner -format end -digits 3 >> $checks_file
  }
}

# Only nets with a driver and a load count, so a dangling output is not taken for a missed route.
set unrouted 0
set signal_nets 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  incr signal_nets
  if { [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
checks_header $checks_file "unrouted nets"
set channel [open $checks_file a]
puts $channel "unrouted nets $unrouted of $signal_nets"
close $channel
