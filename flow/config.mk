export DESIGN_NAME     = band_search
export DESIGN_NICKNAME = band_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(HAGVCO_ROOT)/rtl/*.sv))
export SDC_FILE      = $(HAGVCO_ROOT)/flow/band_search.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(HAGVCO_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(HAGVCO_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# no decaps among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
