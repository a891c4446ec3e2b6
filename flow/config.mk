export DESIGN_NAME     = gain_ctrl
export DESIGN_NICKNAME = gain_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = rtl/gain_ctrl.sv
export SDC_FILE           = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 40000

# corners
# ss at -40 C is the slower of the kit's 1.6 V views in these cells, so it also bounds 0 to 100 C
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2

# clock tree from the gate's output
# a tree of two dozen registers at 25 MHz needs no 16x buffers, which leak in power-down
export POST_SYNTH_TCL = flow/keep_clock.tcl
export CTS_ARGS       = -clk_nets gclk -buf_list sky130_fd_sc_hd__clkbuf_4 -root_buf sky130_fd_sc_hd__clkbuf_4 \
                        -sink_clustering_enable -repair_clock_nets

# timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = flow/post_cts.tcl
export FLOW_SDC               = flow/constraint.sdc
export HOLD_SLACK_MARGIN      = 0.1

export OR_SEED   = 7
export NUM_CORES = 2
