# ------------------------------------------------------------------------------
# config.mk : stage encoder design settings for the stock flow
# ------------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME        = stage_encoder
export DESIGN_NICKNAME    = stage_encoder
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/stage_encoder.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The stock flow repairs one corner unless it is given both.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------- floorplan
# The core is sized by the power grid's TopMetal stripes rather than by the
# cells, which fill about a quarter of it. The margin holds the core ring.
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 17.5 17.5 82.5 82.5
export PLACE_DENSITY      = 0.6

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------- route
# fillers only, no decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
