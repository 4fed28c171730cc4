# appraise-rc: OpenROAD flow (ORFS, $(FLOW_HOME)) for the test-mode counter tm_counter
# on sky130hd at 32 MHz (architecture, section 5; review O1). Run by flow/run_flow.sh,
# which is the command bench counter_flow: every output goes under build/flow/.
#
# Corners: the stock flow repairs one corner unless given a slow and a fast one, so
# both are named here; synthesis and the power report use the typical library.
export DESIGN_NAME     = tm_counter
export DESIGN_NICKNAME = tm_counter
export PLATFORM        = sky130hd

export TM_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
TM_ROOT := $(abspath $(TM_FLOW_DIR)/..)

export VERILOG_FILES = $(TM_ROOT)/rtl/tm_counter.sv
export SDC_FILE      = $(TM_FLOW_DIR)constraint.sdc

# The RTL is SystemVerilog (always_ff, always_latch): Yosys's built-in slang reads it.
export SYNTH_HDL_FRONTEND = slang
# The RTL's gate (latch and AND, module tm_clkgate) becomes the library's integrated
# clock gate sky130_fd_sc_hd__dlclkp before flattening (flow/clkgate_icg.tcl).
export SYNTH_CANONICALIZE_TCL = $(TM_FLOW_DIR)clkgate_icg.tcl

LIBDIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBDIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree for the least counting current (review O1): the flow's default tree of
# clkbuf_8, with delay buffers that balance clk_ref's four flops against the gated
# domain and a dummy load, made the clock 54 % of 51.1 uA (counter_flow, 2026-12-22).
# Here: clkbuf_2 only, no dummy load, no latency balancing across the gates (the paths
# between clk_ref and the gated clocks have most of the 31.25 ns for setup, and hold is
# repaired and checked at five library corners in flow/report.tcl).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -buf_list sky130_fd_sc_hd__clkbuf_2 -sink_clustering_size 30 \
    -sink_clustering_max_diameter 200 -dont_use_dummy_load -no_insertion_delay
# With the gates of review R11 (three integrated gates, each driving six to nine flops)
# the builder still puts a root and two leaf buffers on every clock net: flow/cts_post.tcl
# keeps clk_ref's root only (the gates and the root drive their sinks directly).
export POST_CTS_TCL = $(TM_FLOW_DIR)cts_post.tcl

# About 25 flops and a hundred gates: a small core, two straps of the grid each way.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
