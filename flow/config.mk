export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

KOBSAR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(KOBSAR_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KOBSAR_ROOT)/flow/sar_ctrl.sdc

# TIMING CORNERS
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired once the tree is built, with the SDC sourced again and late0 moved off the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KOBSAR_ROOT)/flow/post_cts.tcl
export KOBSAR_SDC = $(SDC_FILE)

# SYNTHESIS
# The set flops have 1.5 ns from clock to output at the slow corner, so late0 is mapped to a
# resettable falling-edge flop with its data inverted. The area script leaves the decisions
# fewer gates from the registers than the speed script does, which closes the 1.2 ns inputs.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
    sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2 \
    sky130_fd_sc_hd__dfbbp_1
export ABC_AREA = 1

# FLOORPLAN
# Port buffers would cost 0.3 ns of the 2.0 ns switch budget; the output gates drive the pins.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
