# Wake-up counter flow configuration
# Read by OpenROAD-flow-scripts with DESIGN_CONFIG set to this file and WORK_HOME under build/.

BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)
BLOCK_BUILD := $(PROJECT_DIR)/build/block/wakeup

export DESIGN_NAME = wakeup
export DESIGN_NICKNAME = wakeup
export PLATFORM = sky130hd

export VERILOG_FILES = $(BLOCK_DIR)/rtl/wakeup.v
export SDC_FILE = $(BLOCK_DIR)/wakeup.sdc

# library views
export ADDITIONAL_LEFS = $(wildcard $(PROJECT_DIR)/lef/rulv_*.lef)

# Set these with override, because the platform's config is read after this file and would bring back the
# kit's 1.8 V Liberty and buf_1. The hd_harvester file comes first, since ABC stops on a first file that
# holds only the rulv cells.
override LIB_FILES = $(PROJECT_DIR)/lib/hd_harvester__ss_025C_0v40.lib $(PROJECT_DIR)/lib/rulv__ss_025C_0v40.lib
override ABC_DRIVER_CELL = rulv_buf_2
override MIN_BUF_CELL_AND_PORTS = rulv_buf_2 A X

# keep the adder map's ha_1 and fa_1 out
export ADDER_MAP_FILE =

# every kit cell without a harvester view, written by python -m rugged_swing.block dont-use
DONT_USE_LIST := $(BLOCK_BUILD)/dont_use.txt
ifeq ($(wildcard $(DONT_USE_LIST)),)
$(error $(DONT_USE_LIST) is missing: run make block-synth from the project's root)
endif
export DONT_USE_CELLS = $(shell cat $(DONT_USE_LIST))

# library layouts, drawn by make cells
export ADDITIONAL_GDS = $(wildcard $(PROJECT_DIR)/build/gds/rulv_*.gds)

# Repair at harvester-slow alone. With harvester-fast loaded too, the resizer held the fast corner's
# slew limit against the slow corner's slews and stopped in global placement (RSZ-0090).
export CORNERS = slow
export SLOW_LIB_FILES = $(LIB_FILES)

# floorplan: unithddbl rows beside unithd for the double-height cells
export ADDITIONAL_SITES = unithddbl
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Mark the library's instances and port nets after the grid is built: marked before floorplan, the
# instances were skipped by the global connection of supplies (ODB-0383).
export PRE_GLOBAL_PLACE_TCL = $(BLOCK_DIR)/dont_touch.tcl

# clock tree of rulv_clkbuf_8 after the RTL's root buffer
export CTS_BUF_LIST = rulv_clkbuf_8

# Read the SDC again once the tree is built, so that the port budgets count from the real arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BLOCK_DIR)/post_cts.tcl
export WAKEUP_SDC = $(SDC_FILE)
