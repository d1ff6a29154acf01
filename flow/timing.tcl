# One corner of the routed block

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)

# Extract the routed nets
puts "extracting with [file tail $::env(CORNER_RULES)]"
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
write_spef $::env(CORNER_DIR)/iref_sar.spef
read_spef $::env(CORNER_DIR)/iref_sar.spef

# Read the SDC with the tree built
set ::clock_tree_built 1
source $::env(IREF_SDC_FILE)

# Report the worst paths and the electrical checks
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Count antenna violations
set antennas [check_antennas -report_file $::env(CORNER_DIR)/antennas.rpt]

# Write the figures
set setup_ends [llength [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1]]
set hold_ends [llength [find_timing_paths -path_delay min -group_path_count 1000 -endpoint_path_count 1]]
set result [open $::env(CORNER_DIR)/figures.txt w]
puts $result "setup_paths $setup_ends"
puts $result "hold_paths $hold_ends"
puts $result "setup_slack [worst_slack -max]"
puts $result "hold_slack [worst_slack -min]"
puts $result "max_slew [sta::max_slew_violation_count]"
puts $result "max_capacitance [sta::max_capacitance_violation_count]"
puts $result "max_fanout [sta::max_fanout_violation_count]"
puts $result "antenna_nets $antennas"
close $result
