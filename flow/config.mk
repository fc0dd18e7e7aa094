# booquad trim register on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = booquad_trim
export DESIGN_NICKNAME = booquad_trim
export PLATFORM = sky130hd
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/booquad_trim.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Fix the die, about half filled
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.55

# Repair at both corners
# The kit has no 125 C, 1.62 V or 1.98 V Liberty, so the slow corner is ss at 100 C and 1.60 V
# and the fast corner ff at -40 C and 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1
