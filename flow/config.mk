export DESIGN_NAME = column_ctrl
export PLATFORM    = ihp-sg13g2

FLOW_SOURCES := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# The flow places and routes the project's own synthesis, so that the routed netlist, which the
# column benches simulate, holds the same gates. VERILOG_FILES is read by no step then.
export VERILOG_FILES       = $(FLOW_SOURCES)/../rtl/column_ctrl.sv
export SYNTH_NETLIST_FILES = $(SYNTH_NETLIST)
export SDC_FILE            = $(FLOW_SOURCES)/column_ctrl.sdc

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(FLOW_SOURCES)/tracks.tcl

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock nets too. With 100 um between buffers the
# root drove all 16 leaf buffers, and 50 um adds the level that splits them.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The clock tree's internal power is part of the column's supply figure. At 10 MHz the smallest
# buffers meet slew and skew, where the default list took sg13g2_buf_8 for every level.
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2

# ROUTING
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# Decap cells are left out of the fill because they are placed after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
