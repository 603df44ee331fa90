# Routed slack at one corner

read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# Report unconstrained endpoints
check_setup -verbose

# Log the worst paths
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# Take the worse of setup and hold
set setup [worst_slack -max]
set hold [worst_slack -min]
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
  error "no timed path"
}
puts [format "slack_ns = %.3f" [expr { min($setup, $hold) }]]
