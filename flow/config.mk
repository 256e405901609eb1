FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# DESIGN
export DESIGN_NAME = olenta_digital
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/olenta_cal.sv $(PROJECT_DIR)/rtl/olenta_dec.sv \
                       $(PROJECT_DIR)/rtl/olenta_digital.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# REPAIR AND ROUTING
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1
export NUM_CORES = 2
