CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(CONFIG_DIR)/..)

export DESIGN_NAME = sinduo_logic
export DESIGN_NICKNAME = sinduo_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(CONFIG_DIR)/sinduo_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# abc's area script: on the same flow the slow corner kept 0.15 ns after repair against -0.31 ns
# with the speed script, on 14 % less cell area, and the flow took 31 CPU minutes against 45
export ABC_AREA = 1

# the full-adder cells make every adder and comparator a ripple chain, which is far too slow at ss
export ADDER_MAP_FILE :=

# abc reads the first -period of the SDC as picoseconds, so ck200's is given here
export ABC_CLOCK_PERIOD_IN_PS = 5000

# corners
# the nearest views at or beyond the lane's ss (1.71 V, 125 C) and ff (1.89 V, -40 C) points; no ss view is hotter than 100 C
# the cells slow down as they cool at 1.60 V, so ss at -40 C is repaired as a third corner
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast ss_n40c
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SS_N40C_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib

# floorplan and placement
# sizing alone cannot mend the unbuffered reset net at floorplan, where repair ran for minutes to no gain
export REMOVE_ABC_BUFFERS = 1
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50
# timing-driven placement inserted 1,167 buffers against its estimate with ideal clocks; without
# it the repairs after placement, the clock tree and global routing inserted 165, 40 for hold
export GPL_TIMING_DRIVEN = 0
export TNS_END_PERCENT = 100

# repair margins
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# clock tree
# repair_timing after the tree stops with ODB-0445 on the default non-default rule
# left to itself the tree is built of clkbuf_16 alone, whose 102 buffers drew 2.0 of the logic's
# 5.1 mW after lock; built of clkbuf_4 and clkbuf_8 the same logic drew 4.6 mW
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none \
    -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# global routing
# the platform's even adjustment loads met1 with most of the signal wiring, which left the
# detailed router thousands of met1 shorts to mend
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# tie cells are padded before every legalisation
export PRE_DETAIL_PLACE_TCL = $(CONFIG_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(CONFIG_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CONFIG_DIR)/pre_global_route.tcl
export POST_GLOBAL_ROUTE_TCL = $(CONFIG_DIR)/post_global_route.tcl

# port budgets follow the built tree, so timing is repaired once the SDC has been read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONFIG_DIR)/post_cts.tcl
export SINDUO_SDC = $(SDC_FILE)

# detailed routing
# one access point for each pin, as in global routing, whose access points the first pass takes
# again rather than search them a second time (53 CPU seconds); the other arguments are the stock ones
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -min_access_points 1 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(CONFIG_DIR)/post_detail_route.tcl
