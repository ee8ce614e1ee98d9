PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/sar_logic.sdc

# The flow erases SDC_FILE before CTS, so the post-CTS step reads the constraints from here.
export LOGIC_SDC = $(SDC_FILE)

# SYNTHESIS
# ORFS takes the ABC target from the SDC only when the period is a literal.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 62500

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# Left to itself, buffer_ports picked a delay cell (clkdlybuf4s15_1) for every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# CLOCK TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
