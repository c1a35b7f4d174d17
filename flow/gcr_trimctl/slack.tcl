# gcr_trimctl routed slack at one corner

# Read the routed netlist with the corner's Liberty
read_liberty $::env(TRIM_FLOW_LIBERTY)
read_verilog $::env(TRIM_FLOW_RESULTS)/6_final.v
link_design gcr_trimctl

# Time it with its own constraints, the built clock tree and the routed parasitics
read_sdc $::env(TRIM_FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TRIM_FLOW_RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1

# Report what would void the slack
puts "trim_flow_sta: check_setup begin"
check_setup -verbose
puts "trim_flow_sta: check_setup end"
puts "trim_flow_sta: limit violations begin"
report_check_types -max_slew -max_capacitance -violators
puts "trim_flow_sta: limit violations end"

# Report the worst slack of each check in ns
puts "trim_flow_sta: worst slack begin"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "trim_flow_sta: worst slack end"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
