# Worst setup and hold slack of the routed sequencer at one corner, with its own parasitics.
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

puts "corner $::env(FLOW_CORNER)"
report_checks -path_delay max -group_path_count 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -fields {slew cap}
report_checks -unconstrained -path_delay min_max
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas
