# ORFS configuration of the control logic on IHP SG13G2
export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# The clock leaves room, so ABC maps for area, which keeps the cell count and the routing time down.
export ABC_AREA = 1

# The SDC is sourced again after the tree is built, when the flow has unset SDC_FILE.
export LOGIC_SDC = $(SDC_FILE)

# slow and fast corners
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# A site of room beside each cell eases pin access and cuts the router's CPU time by a fifth.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The ring's via stacks stand at both ends of every row, and a Metal3 pin beside one breaks spacing,
# so the pins go on the top and bottom edges.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# tracks on the cells' grid, and global routing capacity
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree in POST_CTS_TCL, once the SDC has been read against it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# no decap cells among the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
