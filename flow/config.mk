# ---------------------------------------------------------------------------
# config.mk              ORFS configuration of the logic on ASAP7
# ---------------------------------------------------------------------------

export IKADRO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export IKADRO_ROOT := $(abspath $(IKADRO_FLOW)/..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export PLATFORM      = asap7
export DESIGN_NAME   = ikadro_logic

# The d_cosim wrapper is no part of the block
export VERILOG_FILES = $(filter-out %/ikadro_cosim.sv,$(sort $(wildcard $(IKADRO_ROOT)/rtl/*.sv)))
export SDC_FILE      = $(IKADRO_FLOW)/ikadro_logic.sdc

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------
# The platform's adder map builds ripple chains of weak FAx1 and HAxp5
# cells, which left the decode and filter path at twice its half period at
# the slow corner. Without it the adders are mapped as carry-lookahead
# logic. ABC targets the half period, the budget of every path from a
# falling-edge register.

export ADDER_MAP_FILE         =
export ABC_CLOCK_PERIOD_IN_PS = 2000

# ---------------------------------------------------------------------------
# Corners and cells
# ---------------------------------------------------------------------------
# Synthesis maps on the slow library, and every later step repairs and
# reports at the slow and fast corners together. RVT cells alone miss the
# half-period path at the slow corner, so LVT and SLVT cells are allowed.

export ASAP7_USE_VT   = RVT LVT SLVT
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ---------------------------------------------------------------------------
# Floorplan, placement and routing
# ---------------------------------------------------------------------------

export CORE_UTILIZATION       = 40
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 1
export PLACE_DENSITY_LB_ADDON = 0.10
export FASTROUTE_TCL          = $(IKADRO_FLOW)/fastroute.tcl

# ---------------------------------------------------------------------------
# Timing repair and reports
# ---------------------------------------------------------------------------

export SETUP_SLACK_MARGIN    = 20
export HOLD_SLACK_MARGIN     = 20
export POST_FINAL_REPORT_TCL = $(IKADRO_FLOW)/corners.tcl
