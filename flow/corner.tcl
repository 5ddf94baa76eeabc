# Timing at one corner

set results $::env(SHEVRIN_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(SHEVRIN_LIBERTY)

# Constraints as after the tree
set ::clock_tree_built 1
read_sdc $::env(SHEVRIN_SDC)

# Extract afresh and scale to the corner
# The flow's extraction rules are nominal, so R and C are scaled towards the corner's
# extreme before timing.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SHEVRIN_RCX_RULES)
set scale $::env(SHEVRIN_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(SHEVRIN_SPEF)
read_spef $::env(SHEVRIN_SPEF)
report_parasitic_annotation -report_unannotated

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# Worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

# Worst paths and limits for the log
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_min_period
