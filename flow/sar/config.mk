SAR_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SAR_ROOT     := $(abspath $(SAR_FLOW_DIR)/../..)

# DESIGN
export DESIGN_NAME = sar
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(SAR_ROOT)/rtl/sar_clock_gate.sv $(SAR_ROOT)/rtl/sar.sv
export SDC_FILE           = $(SAR_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# TIMING CORNERS
# The platform's SLOW_LIB_FILES and FAST_LIB_FILES are used as they stand.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(SAR_FLOW_DIR)/make_tracks.tcl

# The rows' Metal1 meets the core ring on the left and right through a via stack
# in every row. A clk pin among them kept a spacing error through 16 router
# iterations, so pins go on the top and bottom edges only.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl

# The flow fills after detailed routing, where the decap cells' inner Metal1 would
# meet the routes, so only the bare fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
