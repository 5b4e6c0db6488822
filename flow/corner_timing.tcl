# Single-corner timing of the routed block

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# Load the final design at one corner
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $platform/lib/[dict get $libraries $::env(CORNER)]
read_sdc $::env(PROJECT_DIR)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Write the report
set report $::env(REPORT)
puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_tns -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
