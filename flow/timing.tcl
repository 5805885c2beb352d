# Worst slacks of the routed chirp_fsm at the slow and fast corners

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}

read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Stop on an endpoint that no constraint reaches, since the worst slack would
# leave it out. en and rst_n have no input delay on purpose (see the SDC).
if {![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]} {
  error "check_setup found untimed endpoints or clock faults"
}

# The SDC holds the same derate for the flow's repairs. Setting it again here
# keeps it in the figures whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The flow extracts one nominal RC set, and both corners use it. Read it for
# each corner by name: read once for all, as the flow's own report does, the
# fast corner's hold slack came out 8 ps away from a session of its own.
read_spef -corner slow $::env(FINAL_SPEF)
read_spef -corner fast $::env(FINAL_SPEF)
report_parasitic_annotation

# Worst paths, for the log
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -group_path_count 3 -format end
  report_checks -scenes $corner -path_delay min -group_path_count 3 -format end
}
report_checks -path_delay min_max

# Slack report, written only once every number is known
set lines {}
foreach corner {slow fast} {
  lappend lines "setup $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
  lappend lines "hold $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}
set report [open $::env(SLACK_REPORT) w]
puts $report [join $lines \n]
close $report
