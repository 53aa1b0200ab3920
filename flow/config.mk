# Tuning-search logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = tune_search
export DESIGN_NICKNAME = tune_search

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tune_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/tune_search.sdc

# The SDC is read again after the tree, when the flow has already unset SDC_FILE
export TUNE_SEARCH_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
export SYNTH_ARGS = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 50000

# Floorplan and placement
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# With 2 um of margin the met3 pins on the die's edge came within spacing of the grid's via
# stacks on the last met4 stripe, and the router never cleared them
export CORE_MARGIN = 5

# Spacing the cells shortens detailed routing on this block
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Port budgets are set against the built tree, so timing is repaired once the SDC has been read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export DETAILED_ROUTE_END_ITERATION = 20

# Cell set
# Most of the run is the router's pin access, twice, and each master costs time there. We keep out
# the and-or and or-and cells, four-input gates, the _0, _8 and _12 drives, inverted-input cells at
# x1 and x2, mux2i and the clock delay buffers, and one run took 5.6 CPU minutes instead of 8 on two
# threads, with the same zero violations and positive slack. Some named cells still reach the
# routed block: synthesis maps adders to ha_1 and fa_1 through the platform's adder map, conb_1
# (caught by *b_1) is the platform's tie cell, and or4bb_4 and the x4 inverted-input cells slip past
# the patterns. CTS uses clkbuf_16, so the x16 drives are not kept out.
export DONT_USE_CELLS = sky130_fd_sc_hd__a2* sky130_fd_sc_hd__a3* sky130_fd_sc_hd__a4* \
    sky130_fd_sc_hd__o2* sky130_fd_sc_hd__o3* sky130_fd_sc_hd__o4* \
    sky130_fd_sc_hd__*4_* sky130_fd_sc_hd__*4b_* sky130_fd_sc_hd__fa_* sky130_fd_sc_hd__ha_* \
    sky130_fd_sc_hd__*_0 sky130_fd_sc_hd__*_8 sky130_fd_sc_hd__*_12 \
    sky130_fd_sc_hd__mux2i_* sky130_fd_sc_hd__*b_1 sky130_fd_sc_hd__*b_2 sky130_fd_sc_hd__clkdlybuf*
