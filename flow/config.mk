# ---------------------------------------------------------------------------
# config.mk: encoder design settings for the stock flow
# ---------------------------------------------------------------------------

ENCODER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ENCODER_ROOT := $(patsubst %/,%,$(dir $(ENCODER_FLOW)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = gibfold_encoder
export DESIGN_NICKNAME    = gibfold_encoder
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ENCODER_ROOT)/rtl/gibfold_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ENCODER_FLOW)/gibfold_encoder.sdc

# The kit's full adders put about 1.1 ns each on the ones count at the slow
# corner and left the code registers 0.3 ns short, so adders go to ABC.
export ADDER_MAP_FILE :=

# Corners
# These are sign-off's own slow and fast views for sky130hd. The slow one
# (1.60 V, 100 C) is slower than the converter's ss_cold corner.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ENCODER_FLOW)/post_cts.tcl

# The flow clears SDC_FILE before clock tree synthesis, so the hook reads
# the constraints under this name instead.
export ENCODER_SDC = $(SDC_FILE)

# Routing
export OR_SEED = 1
