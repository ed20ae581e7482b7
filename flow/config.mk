export DESIGN_NAME = eupcram_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(EUPCRAM_ROOT)/rtl/eupcram_ctrl.sv
export SDC_FILE = $(EUPCRAM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners that the flow repairs
HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

export OR_SEED = 1
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# The RTL instantiates sized output drivers, so only the inputs get port buffers.
export BUFFER_PORTS_ARGS = -inputs

# The clock tree is the RTL's own, so flow/post_cts.tcl removes what the tree builder
# puts on clk. The builder is limited to clk, because on the gated nets it would put a
# tree of its own in each pulse's path. Without -apply_ndr none the repair after the
# tree stops with ODB-0445.
export CTS_ARGS = -clk_nets clk -no_insertion_delay -root_buf sky130_fd_sc_hd__clkbuf_8 \
    -buf_list sky130_fd_sc_hd__clkbuf_8 -apply_ndr none -delay_buffer_derate 0

export PRE_FLOORPLAN_TCL = $(EUPCRAM_ROOT)/flow/keep.tcl
export PRE_CTS_TCL = $(EUPCRAM_ROOT)/flow/pre_cts.tcl

# The input and output delays follow the clock tree, so the SDC is read again once the
# tree is built and timing is repaired then, not by the clock tree step's own repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(EUPCRAM_ROOT)/flow/post_cts.tcl
export EUPCRAM_SDC = $(SDC_FILE)
