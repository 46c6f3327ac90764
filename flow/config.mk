# Tank-code register on ihp-sg13g2, run as make -C $FLOW_HOME DESIGN_CONFIG=<this file>
CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(CONFIG_DIR)))

export DESIGN_NAME = tank_code_register
export DESIGN_NICKNAME = tank_code_register
export PLATFORM = ihp-sg13g2

export WORK_HOME ?= $(PROJECT_ROOT)/build/flow
export FLOW_VARIANT ?= base
export NUM_CORES ?= 2

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tank_code_register.sv
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
# At the platform's 0.65 the detailed router was clean only after its 17th iteration, against
# its 1st at 0.6.
export PLACE_DENSITY = 0.6

# The platform's top straps need 40 um of strap pairs past a 13.6 um offset, more than this
# core's 48.5 um, and pdngen stops on them (PDN-0185). The core is fed from its ring and rails.
export PDN_TCL = $(CONFIG_DIR)/pdn.tcl
