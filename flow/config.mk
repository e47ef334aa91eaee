LOGIC_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = combiner
export DESIGN_NICKNAME = combiner
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_FLOW_DIR)/../rtl/combiner.sv
export SDC_FILE = $(LOGIC_FLOW_DIR)/combiner.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export LIB_FILES = $(SLOW_LIB_FILES)

# FLOORPLAN
# The platform's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# FILL
# Decap cells are left out of the fill, which is placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
