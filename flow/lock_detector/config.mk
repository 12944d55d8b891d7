export DESIGN_NAME     = lock_detector
export DESIGN_NICKNAME = lock_detector
export PLATFORM        = ihp-sg13g2

export LOCK_DETECTOR_FLOW = $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT       = $(abspath $(LOCK_DETECTOR_FLOW)/../..)

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/lock_detector.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LOCK_DETECTOR_FLOW)/constraint.sdc
export LOCK_DETECTOR_SDC  = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 1000

# FLOORPLAN
export DIE_AREA    = 0 0 110 110
export CORE_AREA   = 20 20 90 90
export MAKE_TRACKS = $(LOCK_DETECTOR_FLOW)/make_tracks.tcl
export PLACE_DENSITY = 0.5

# CORNERS
# Both corners are repaired, so that the fast library's hold is fixed in the flow.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.05

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOCK_DETECTOR_FLOW)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL         = $(LOCK_DETECTOR_FLOW)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL  = $(LOCK_DETECTOR_FLOW)/pre_detail_route.tcl
# fillers without decap cells
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
