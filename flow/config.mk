# ==============================================================================
# config.mk                     ORFS settings of the control logic
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = dsm_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/dsm_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Both corners are repaired, not only the typical one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The stock grid's TopMetal straps need about 54 um of core each way, so
# the core is set by hand (120 sites by 15 rows, about 5% used).
export DIE_AREA      = 0 0 93.12 94.5
export CORE_AREA     = 17.76 18.9 75.36 75.6
export PLACE_DENSITY = 0.60

# Timing-driven placement starts by removing every buffer, and buffer_ports
# then leaves the range_in to range_slow feedthrough as a bare wire. The
# block is far from its period, so it is placed for wire length alone.
export GPL_TIMING_DRIVEN = 0

# Pins go on the top and bottom edges. On the sides every row's rail has a
# via stack up to the ring, and a pin beside one kept a Metal3 spacing error
# until the router's 16th iteration, most of a minute in.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows)
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# The kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold is repaired to 0.1 ns because the flow's view of the shift chain
# can differ by some tens of ps from a timer that loads one corner alone
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill cells only, without the platform's decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
