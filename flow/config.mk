# dewfall_ctrl through the stock ORFS flow on ASAP7 (python3 -m dewfall.flow)
FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR     := $(abspath $(FLOW_SOURCE)/../rtl)

export PLATFORM        = asap7
export DESIGN_NAME     = dewfall_ctrl
export DESIGN_NICKNAME = dewfall

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/, regs.sv band_search.sv band_track.sv lock_det.sv seq.sv dewfall_ctrl.sv)
export SDC_FILE      = $(FLOW_SOURCE)/constraint.sdc

# Synthesis maps at the slow corner; the flow repairs and reports both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Hold is repaired to 20 ps, so that it stays positive at the fast corner after extraction.
export HOLD_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# Two threads beside the ngspice benches unless the caller sets NUM_CORES. The routed layout is
# the same on one thread or two.
export NUM_CORES ?= 2

# The stages' metric reports bear on no row.
export SKIP_REPORT_METRICS = 1
