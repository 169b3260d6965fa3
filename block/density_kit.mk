# ============================================================================
# density_kit.mk: ORFS configuration of the kit-only twin block
# ============================================================================

ifeq ($(UXEL_ROOT),)
  UXEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif
ifeq ($(UXEL_KIT_NETLIST),)
  $(error UXEL_KIT_NETLIST names no kit-only netlist)
endif

# ---- Design ----------------------------------------------------------------
export DESIGN_NAME         = uxel_block
export PLATFORM            = ihp-sg13g2
export SYNTH_NETLIST_FILES = $(UXEL_KIT_NETLIST)
export SDC_FILE            = $(UXEL_ROOT)/block/uxel_block.sdc

# ---- Floorplan -------------------------------------------------------------
# As block/config.mk; tracks, taps and power grid are the platform's own.
# make density gives CORE_UTILIZATION and PLACE_DENSITY_LB_ADDON.
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 25

# ---- Place -----------------------------------------------------------------
# The isolation stand-in keeps its size, as uxel_isoand_x1 has no other.
export DONT_USE_CELLS += sg13g2_nor2b_2

# ---- Step hooks ------------------------------------------------------------
export PRE_FLOORPLAN_TCL = $(UXEL_ROOT)/block/density_kit.tcl
