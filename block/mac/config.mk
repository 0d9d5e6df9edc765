# mac12 on ihp-sg13g2

MAC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
MAC_RTL ?= $(MAC_ROOT)/block/mac/mac12.v

export DESIGN_NAME = mac12
export DESIGN_NICKNAME = mac12
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MAC_RTL)
export SDC_FILE = $(MAC_ROOT)/block/mac/constraint.sdc

# add the library's built views unless the block is kit gates only
ifneq ($(MAC_KIT_ONLY),1)
export ADDITIONAL_LEFS = $(wildcard $(MAC_ROOT)/build/views/lef/*.lef)
export ADDITIONAL_GDS = $(wildcard $(MAC_ROOT)/build/gds/*.gds)
export ADDITIONAL_TYP_LIBS = $(MAC_ROOT)/build/views/lib/ignis_carry_typ_1p20V_25C.lib
# The CDL netlist step (6_final.cdl) needs a master for every cell: the
# platform's CDL, then each drawn cell's schematic
export CDL_FILE = $(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl $(foreach cell,$(MAC_DRAWN_CELLS),$(MAC_ROOT)/cells/$(cell)/$(cell).cdl)
endif

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Tracks on the 0.48 um by 0.42 um grid of the cells' pin access points, which
# shortens pin access; the platform's own tracks route the block too
# (doc/spec.rst, Layout)
export MAKE_TRACKS = $(MAC_ROOT)/block/mac/make_tracks.tcl

# Keep the clock tree's leaves within the Liberty fanout limit of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
