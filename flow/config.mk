# ----------------------------------------------------------------------
# config.mk    ORFS settings of the conversion controller
# ----------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME            = lairs_ctrl
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(FLOW_DIR)/../rtl/lairs_ctrl.sv
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# Synthesis
# The clock is slow, so ABC maps for area rather than speed.
export ABC_AREA               = 1

# Liberty corners
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES          = $(LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES              = $(TYP_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.60

# The platform's tracks miss the cell grid, so tracks on the site width
# and row pitch are made here.
export MAKE_TRACKS            = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Timing repair
# Repair after the tree runs in POST_CTS_TCL, so that the SDC is read
# again and the port delays follow the built tree. SDC_FILE is erased
# by then, hence the second name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CTRL_SDC_FILE          = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# Fillers are placed after detailed routing here, and decap cells draw
# Metal1 across the row where the router may have left pin stubs, so
# only the plain fillers are used.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
