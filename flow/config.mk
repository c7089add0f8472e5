# ---------------------------------------------------------------------------
# config.mk              ORFS design configuration of the controller
# ---------------------------------------------------------------------------
FLOW_SOURCE  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
STDCELL_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME              = controller
export DESIGN_NICKNAME          = controller
export PLATFORM                 = ihp-sg13g2

export VERILOG_FILES            = $(PROJECT_ROOT)/rtl/controller.sv
export SDC_FILE                 = $(FLOW_SOURCE)/controller.sdc
export SYNTH_HDL_FRONTEND       = slang
export VERILOG_TOP_PARAMS       = N_I 4 M 8 GUARD 3 HI_HOLD 2 BACK_TWICE 1

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The kit's Liberty replaces the platform's older copy. Synthesis maps onto
# the slow corner's cells, as make timing does.
export CORNERS                  = slow fast
export SLOW_LIB_FILES           = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES           = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES                = $(SLOW_LIB_FILES)

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
# The core is 172 sites by 23 rows, 76% filled after repair, which keeps
# the clock and on[] wires short. The platform's power ring takes the
# 17.5 um around it.
export DIE_AREA                 = 0 0 118.08 123.48
export CORE_AREA                = 17.76 18.9 100.32 105.84
export PLACE_DENSITY            = 0.78
export MAKE_TRACKS              = $(FLOW_SOURCE)/controller_tracks.tcl

# ---------------------------------------------------------------------------
# Clock tree and repair
# ---------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree too, at the leaves
# through the cluster size and at the root through the buffer distance.
# The tree's insertion delay is part of every clk to on[] path, so it is
# built of the strongest buffer alone.
export CTS_CLUSTER_SIZE         = 8
export CTS_BUF_DISTANCE         = 100
export CTS_BUF_LIST             = sg13g2_buf_16
export HOLD_SLACK_MARGIN        = 0.05

# Only the inputs get port buffers. Each on[] flop drives its pin directly,
# because an output buffer added about 0.15 ns to clk to on[] at slow.
export BUFFER_PORTS_ARGS        = -inputs

# ---------------------------------------------------------------------------
# Routing, fill and reports
# ---------------------------------------------------------------------------
# The platform's FASTROUTE_TCL is replaced by a 0.3 layer adjustment on the
# same layers, which with the tracks above shortens routing. Decap cells are
# left out of the fill, which the flow places after detailed routing.
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3
export FILL_CELLS               = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL    = $(FLOW_SOURCE)/controller_report.tcl
