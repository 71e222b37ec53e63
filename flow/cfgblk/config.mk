export DESIGN_NAME = cfgblk
export DESIGN_NICKNAME = cfgblk
export PLATFORM = ihp-sg13g2

CFGBLK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CUREG_ROOT := $(abspath $(CFGBLK_DIR)/../..)

export VERILOG_FILES = $(CFGBLK_DIR)/cfgblk.v
export SDC_FILE = $(CFGBLK_DIR)/constraint.sdc

# CUREG CELLS
# Committed LEF and Liberty, and the GDS that the leaf generator has just drawn
CUREG_CELLS := $(basename $(notdir $(wildcard $(CUREG_ROOT)/lef/cureg_*.lef)))
export ADDITIONAL_LEFS = $(foreach cell,$(CUREG_CELLS),$(CUREG_ROOT)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(CUREG_ROOT)/lib/cureg_slow.lib
export ADDITIONAL_GDS = $(foreach cell,$(CUREG_CELLS),$(CUREG_ROOT)/build/gds/$(cell).gds)
export DONT_USE_CELLS += $(CUREG_CELLS)

# SLOW CORNER
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_LIBS)

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PDN_TCL = $(CFGBLK_DIR)/pdn.tcl
export TAPCELL_TCL = $(CFGBLK_DIR)/tapcell.tcl
export PRE_FLOORPLAN_TCL = $(CFGBLK_DIR)/preserve.tcl
export DONT_BUFFER_PORTS = 1

# CLOCK TREES
# LOAD drives the filter directly, so trees are built for SCK and the filtered strobe only
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {SCK strobe}

# ROUTE
# The decap cells break M1.b in the kit's DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
