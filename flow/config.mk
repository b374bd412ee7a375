export DESIGN_NAME = hormac_ctrl
export DESIGN_NICKNAME = hormac_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HORMAC_ROOT)/rtl/hormac_ctrl.sv
export SDC_FILE = $(HORMAC_ROOT)/flow/hormac_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The power ring needs a core of at least 100 um.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# Tracks on the cells' own grid, and a lighter layer adjustment, so that the router stays on the pins.
export MAKE_TRACKS = $(HORMAC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HORMAC_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 also binds the tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
# Repair after the tree runs from the post-CTS hook, on the SDC read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HORMAC_ROOT)/flow/post_cts.tcl
export HORMAC_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FILL
# Decap cells are left out, and the fill goes in ahead of detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(HORMAC_ROOT)/flow/fill.tcl

export OR_SEED = 1
