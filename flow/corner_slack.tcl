# kagres: run by the stock flow after its final report (POST_FINAL_REPORT_TCL), on 6_final with the
# extracted parasitics loaded. Writes, into the flow's reports folder:
#   6_kagres_slack_<corner>.rpt  worst setup (max) and hold (min) path at each Liberty corner
#   6_kagres_antenna.rpt         the antenna check of the routed design (nets in violation)
#   6_kagres_unrouted.rpt        signal nets with more than one pin and no routed wire
foreach corner $::env(CORNERS) {
  set rpt $::env(REPORTS_DIR)/6_kagres_slack_$corner.rpt
  set f [open $rpt w]
  puts $f "corner $corner"
  close $f
  foreach {check delay} {setup max hold min} {
    set f [open $rpt a]
    puts $f "\n==== $check ($delay) ===="
    close $f
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $rpt
  }
}

set f [open $::env(REPORTS_DIR)/6_kagres_antenna.rpt w]
puts $f "antenna_net_violations = [check_antennas -verbose]"
close $f

set f [open $::env(REPORTS_DIR)/6_kagres_unrouted.rpt w]
set unrouted 0
set checked 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  incr checked
  if {[$net getWire] eq "NULL"} {
    puts $f "unrouted [$net getName]"
    incr unrouted
  }
}
puts $f "signal_nets_checked = $checked"
puts $f "unrouted_nets = $unrouted"
close $f
