FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = doorza_sinc3
export PLATFORM = sky130hd

# DESIGN
export VERILOG_FILES = $(FLOW_FOLDER)/../rtl/doorza_sinc3.sv
export SDC_FILE = $(FLOW_FOLDER)/doorza_sinc3.sdc
export SYNTH_HDL_FRONTEND = slang

# Yosys's own ABC pass turns the adders into slow ripple chains on sky130hd.
export SYNTH_ARGS = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 488281

# FLOORPLAN
export CORE_UTILIZATION = 40

# CORNERS
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# REPAIR AFTER THE TREE
# SDC_FILE is unset by the clock tree step, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl
export SINC3_SDC_FILE = $(SDC_FILE)

# ROUTING
export OR_SEED = 1
