# dumsd2 sinc3 decimator on ihp-sg13g2

FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = dumsd2_sinc3
export DESIGN_NICKNAME = dumsd2_sinc3
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_SOURCE)/../rtl/dumsd2_sinc3.sv)
export SDC_FILE           = $(FLOW_SOURCE)constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# Repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Keep the core small and sparse
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.5

# Obey the fanout limit of 8 in the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' grid
export MAKE_TRACKS   = $(FLOW_SOURCE)tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
