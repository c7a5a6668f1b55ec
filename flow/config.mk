# ===========================================================================
# config.mk   OpenROAD flow settings of the loop logic
# ===========================================================================

export FLOW_DIR            := $(realpath $(dir $(DESIGN_CONFIG)))
export RTL_DIR             := $(realpath $(FLOW_DIR)/../rtl)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export PLATFORM            = asap7
export DESIGN_NAME         = pll_logic
export DESIGN_NICKNAME     = pll_logic
export VERILOG_FILES       = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND  = slang
export ABC_AREA            = 1
export SDC_FILE            = $(FLOW_DIR)/pll_logic.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# Synthesis maps to the slow Liberty, and every later repair sees both ends.
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION    = 40
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.60

export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Global routing used M6 and M7 for nothing, and detailed routing takes
# most of the run, so signals stop at M5.
export MAX_ROUTING_LAYER   = M5

# ---------------------------------------------------------------------------
# Repair and run
# ---------------------------------------------------------------------------

export HOLD_SLACK_MARGIN   = 20
export SETUP_SLACK_MARGIN  = 20
export SKIP_LAST_GASP      = 1

# One thread. On a loaded machine more threads cost more CPU for the same
# layout, and the flow is not on the whole run's critical path.
export NUM_CORES           = 1

# The bench reads only its own reports, so the flow's per-stage metrics and
# the IR-drop analysis of the final report are not run.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =

# Filler and decap cells have no Liberty entry and no signal net, so they
# move no slack, power, area or cell count, and no GDS is made. An empty
# list makes the flow skip their placement.
export FILL_CELLS          =
