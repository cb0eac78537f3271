# PROJECT PATHS
# The run script passes this file by its absolute path, so the project is found from it.
export HOMRAIL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = hr_counter
export DESIGN_NICKNAME = hr_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HOMRAIL_ROOT)/rtl/hr_counter.sv
export SDC_FILE = $(HOMRAIL_ROOT)/flow/hr_counter.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC would otherwise take the first period in the SDC, which is CLK's 20 ns.
export ABC_CLOCK_PERIOD_IN_PS = 2500

# CORNERS
# The flow repairs only what it times, so both corners are loaded in every stage.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# The platform's list has decap cells, which we leave out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
