# SCIRA conversion control on sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
SCIRA_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = scira_ctrl
export DESIGN_NICKNAME = scira_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(SCIRA_ROOT)/rtl/scira_ctrl.sv
export SDC_FILE = $(SCIRA_ROOT)/flow/constraint.sdc
export SCIRA_SDC = $(SDC_FILE)

# Liberty corners
# The logic supply runs from 1.7 to 1.9 V over -40 to 85 C. The nearest
# kit corners outside that range stand for it. At 1.6 V the cold slow corner
# is slower than the hot one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The analog drivers and the comparator load the outputs, so the ports need
# no buffers of their own.
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.75
export DONT_BUFFER_PORTS = 1

# Clock tree
# The gated clocks drive six to fourteen registers each, which their gating
# cells drive directly. Only CLK gets a tree, of small buffers, because the
# default tree of clkbuf_16 cells took three quarters of the logic's power.
export CTS_ARGS = -clk_nets CLK -buf_list sky130_fd_sc_hd__clkbuf_2 \
    -root_buf sky130_fd_sc_hd__clkbuf_2 -sink_clustering_enable \
    -sink_clustering_size 30 -sink_clustering_max_diameter 100 \
    -dont_use_dummy_load -no_insertion_delay -repair_clock_nets

# Timing repair
# The tree is repaired after CTS by post_cts.tcl, with the SDC read again.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SCIRA_ROOT)/flow/post_cts.tcl

export TNS_END_PERCENT = 100
