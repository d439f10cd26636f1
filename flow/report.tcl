# DWA figures after the final extraction

set reports $::env(REPORTS_DIR)

# Report the worst path of each group
report_checks -path_delay max -corner slow -group_path_count 1 -format end -digits 4 > $reports/nemsd_dwa_setup.rpt
report_checks -path_delay min -corner fast -group_path_count 1 -format end -digits 4 > $reports/nemsd_dwa_hold.rpt
report_power -corner fast > $reports/nemsd_dwa_power.rpt

# Count signal nets without wires
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}

# Check antennas on the final wires
set antenna [check_antennas -report_file $reports/nemsd_dwa_antennas.rpt]

set route [open $reports/nemsd_dwa_route.rpt w]
puts $route "unrouted_nets $unrouted"
puts $route "antenna_nets $antenna"
close $route
