# Shevrin loop control on IHP SG13G2

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
SHEVRIN_FLOW_DIR := $(PROJECT_DIR)/flow

export DESIGN_NAME = shevrin_ctrl
export DESIGN_NICKNAME = shevrin_ctrl
export PLATFORM = ihp-sg13g2

# Run output
# Keep every result under build/, never beside the configuration or in the flow's own tree.
export WORK_HOME ?= $(PROJECT_DIR)/build/flow

# Sources
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(SHEVRIN_FLOW_DIR)/shevrin_ctrl.sdc

# The RTL is SystemVerilog with packed structs and unpacked arrays, which only slang reads whole.
export SYNTH_HDL_FRONTEND = slang

# The clock gates instantiate the kit's sg13g2_lgcp_1 under SYNTHESIS. The slang front end
# defines it as well; naming it here keeps the gates if the front end is changed.
export VERILOG_DEFINES = -D SYNTHESIS

# Map for area, since no wide sum is left in one 10 ns cycle and the speed mapping costs
# cells, nets and routing time.
export ABC_AREA = 1

# Cores
# The flow bench passes its own count, so that it fits beside the loop benches.
export NUM_CORES ?= 3

# Corners
# The stock flow repairs the one corner it loads, so both extremes are loaded for repair.
export CORNERS = slow fast

# Floorplan
# At 35% and a density of 0.55 the first routing pass left 4% fewer violations than at 40%,
# for 14% more core.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1

# Place
# A site of padding on each side of every cell leaves its pins reachable from both sides. At
# 45% without padding the speed-mapped logic left 8,259 violations after the first routing
# pass, and the area-mapped one at 40% with padding 6,218.
export PLACE_DENSITY = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Tracks on the cells' grid and the layer adjustment
# The platform's tracks miss the 0.48 by 0.42 um site grid, which slows detailed routing.
export MAKE_TRACKS = $(SHEVRIN_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SHEVRIN_FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds clock nets too, at the leaves and along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build the tree of small buffers. Left to itself the builder takes sg13g2_buf_16 for every
# clock buffer, and on the reference tree that alone read most of the logic's power.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# Timing repair
# Repair runs after the tree with the SDC sourced again, so the port budgets count from the
# built tree, and against derates beyond the corners' own (post_cts.tcl), so setup takes no
# margin. The hold margin covers the early derate on the fastest paths.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SHEVRIN_FLOW_DIR)/post_cts.tcl
export SHEVRIN_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0
export HOLD_SLACK_MARGIN = 0.08

# Bound the repair by passes, so that a logic that misses ends in a fixed amount of work, and
# skip the second repair after global routing, which would grind through the same misses. A
# bound on the repair's moves (-max_iterations) aborted OpenROAD in its journal when it was
# reached.
export SHEVRIN_REPAIR_PASSES = 10
export SKIP_INCREMENTAL_REPAIR = 1

# Fill
# Decap cells placed after detailed routing break the routing, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Reports
# The bench times both corners itself, and the flow's own report_checks on the gated clocks
# can run without end.
export SKIP_REPORT_METRICS = 1
