export DESIGN_NAME = holt_sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/holt_sequencer.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Repair runs at both Liberty corners, so hold is fixed at the fast one too.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring sits in a margin of at least 20 um around a core of at least
# 100 um, with the core edges on the site grid (0.48 um by 3.78 um rows).
export DIE_AREA  = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too. With 58 flip-flops in 16
# sink clusters and buffers 100 um apart, the root drove all 16 alone. Buffers
# every 40 um add a level between them. The gain code brought 83 flip-flops.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# ROUTE
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7
