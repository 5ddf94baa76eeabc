# Timing repair after the tree

# Source the SDC again once the tree is built, so that the register port counts from the
# clock at the registers, then repair and legalise.
set ::clock_tree_built 1
source $::env(SHEVRIN_SDC)
estimate_parasitics -placement
repair_timing_helper -max_passes $::env(SHEVRIN_REPAIR_PASSES) -max_iterations $::env(SHEVRIN_REPAIR_ITERATIONS)
detailed_placement
check_placement -verbose
