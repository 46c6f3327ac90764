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
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The platform's top straps come in pairs about 40 um across, wider than this core, and pdngen
# stops on them (PDN-0185). The core is small enough to be fed from its ring alone.
export PDN_TCL = $(CONFIG_DIR)/pdn.tcl

# The platform's tracks are off the cells' grid, which slows the router a lot.
export MAKE_TRACKS = $(CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells are left out of the filler list, to keep them off the routed rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
