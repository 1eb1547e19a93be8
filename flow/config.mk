export DESIGN_NAME = column_logic
export DESIGN_NICKNAME = column_logic
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# SOURCES
# The d_cosim wrapper stays out, so column_logic is the top.
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/counter.sv \
                       $(PROJECT_ROOT)/rtl/sequencer.sv \
                       $(PROJECT_ROOT)/rtl/column_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CONSTRAINTS
# The flow forgets SDC_FILE before clock tree synthesis, so the post-tree step reads it under
# its own name to set the port delays against the built tree.
export SDC_FILE = $(PROJECT_ROOT)/flow/column_logic.sdc
export COLUMN_LOGIC_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_corners.tcl

# CORNERS
PDK_ROOT ?= /opt/pdk
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

export NUM_CORES = 2
