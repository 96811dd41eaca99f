# ROUTED DATABASE, ONE CORNER
foreach liberty $::env(LIBERTY) {
  read_liberty $liberty
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
set sta_recovery_removal_checks_enabled 1

# CONSTRAINTS COMPLETE
# An unclocked register or an endpoint without a constraint would drop out of the slack, so it stops the run.
if { ![check_setup -verbose] } {
  puts stderr "error: the constraints leave paths untimed"
  exit 1
}

# SLACK
foreach {check kind} {-max setup -min hold} {
  set slack [sta::worst_slack $check]
  if { $slack > 1e6 } {
    puts stderr "error: no timed $kind path"
    exit 1
  }
  puts [format "%s_slack_ns = %.4f" $kind $slack]
}
report_checks -path_delay min_max -format full_clock_expanded -digits 3
exit
