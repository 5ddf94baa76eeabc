# Timing repair after the tree

# Source the SDC again once the tree is built, so that the register port counts from the
# clock at the registers, then repair and legalise.
set ::clock_tree_built 1
source $::env(SHEVRIN_SDC)
estimate_parasitics -placement

# Repair against derates 5% beyond the corners' own 5%, which stand in for the routing's extra
# wire, with no setup margin on top. At 3% beyond, a register port path into the band search
# came out of routing 0.03 ns short at the slow corner. The table latches take their data in
# their open phase, so their setup slack is zero by construction, and any setup margin would
# hold the repair on every one of them.
set_timing_derate -early -cell_delay 0.90
set_timing_derate -early -net_delay 0.90
set_timing_derate -late -cell_delay 1.10
set_timing_derate -late -net_delay 1.10
repair_timing_helper -max_passes $::env(SHEVRIN_REPAIR_PASSES)
detailed_placement
check_placement -verbose
