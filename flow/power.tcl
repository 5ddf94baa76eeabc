# Power in lock at the typical corner

read_db $::env(SHEVRIN_RESULTS)/6_final.odb
read_liberty $::env(SHEVRIN_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(SHEVRIN_SDC)

# Divided clock in lock
# In lock at N = 10 the divided clock runs at the reference's 100 MHz, while the SDC holds it
# to the 2.4 ns that bounds the counter, so the clock is defined again at its own rate.
create_clock -name div_clk -period 10.0 [get_ports div_clk]
set_propagated_clock [get_clocks div_clk]

# Nominal parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SHEVRIN_RCX_RULES)
write_spef $::env(SHEVRIN_SPEF)
read_spef $::env(SHEVRIN_SPEF)

# Activity of the window in lock
read_vcd -scope $::env(SHEVRIN_VCD_SCOPE) $::env(SHEVRIN_VCD)
report_activity_annotation
report_power -digits 4
