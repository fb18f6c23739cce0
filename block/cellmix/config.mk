export DESIGN_NAME = cellmix
export PLATFORM    = ihp-sg13g2

# project root
PROJECT_DIR ?= $(abspath $(dir $(DESIGN_CONFIG))../..)
CELLMIX_DIR := $(PROJECT_DIR)/block/cellmix

# The netlist is structural already, so Yosys is left out and no ifx cell meets ABC.
export VERILOG_FILES       = $(CELLMIX_DIR)/cellmix.v
export SYNTH_NETLIST_FILES = $(CELLMIX_DIR)/cellmix.v
export SDC_FILE            = $(CELLMIX_DIR)/constraint.sdc

# ifx views, which make cells and make lib write
ifeq ($(wildcard $(PROJECT_DIR)/build/lef/ifx_*.lef),)
  $(error cellmix: no ifx LEF under $(PROJECT_DIR)/build/lef)
endif
ifeq ($(wildcard $(PROJECT_DIR)/build/lib/ifx_typ_1p20V_25C.lib),)
  $(error cellmix: no $(PROJECT_DIR)/build/lib/ifx_typ_1p20V_25C.lib)
endif
export ADDITIONAL_LEFS      = $(wildcard $(PROJECT_DIR)/build/lef/ifx_*.lef)
export ADDITIONAL_GDS       = $(wildcard $(PROJECT_DIR)/build/gds/ifx_*.gds)
export ADDITIONAL_TYP_LIBS  = $(PROJECT_DIR)/build/lib/ifx_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/build/lib/ifx_slow_1p08V_125C.lib

# Our cells are never a target of the flow's buffering and sizing, and keep.tcl marks every
# instance of them dont_touch before the floorplan's timing repair. buffer_ports skips a port
# that meets a dont_touch instance, which is every port here, so it is turned off.
export DONT_USE_CELLS    = ifx_*
export POST_SYNTH_TCL    = $(CELLMIX_DIR)/keep.tcl
export DONT_BUFFER_PORTS = 1

# The platform's PDN needs 53.6 um of core each way for its TopMetal1 and TopMetal2 straps
# (a 40 um pair at 13.6 um), so the core is about 60 um square and the cells fill 4 % of it.
# The core's corners lie on the site and row grid, and the margin holds the core ring.
export DIE_AREA    = 0 0 95 95
export CORE_AREA   = 17.76 18.9 77.28 75.6
export MAKE_TRACKS = $(PROJECT_DIR)/scripts/kit_tracks.tcl

# The kit's decap cells break M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# detailed route seed
export OR_SEED = 1

# Expanded once here: an exported variable that calls the shell is called again for every
# recipe of the flow, and that cost 4 s on each of its 30 steps.
export NUM_CORES := $(or $(NUM_CORES),$(shell nproc))
