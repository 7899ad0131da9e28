TRIM_FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_logic
export DESIGN_NICKNAME = trim_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_FLOW_DIR)/../rtl/trim_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc

# ORFS unsets SDC_FILE before clock tree synthesis, so POST_CTS_TCL finds the SDC under this name
export TRIM_LOGIC_SDC = $(TRIM_FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# small die
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.4

# timing is repaired in POST_CTS_TCL, which run.sh writes, once the SDC is read again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1

export NUM_CORES = 1
